npath switch resistance and drawn path metal, without the transient runs

* one path held on at a time; each reading is a voltage difference along the
* path, from the port outp through its trunk, switch and plate and back
* through the other trunk to the port outn, over the path's own ac current
xron vdd 0 ronp ronn ron1 ron2 ron3 ron4 npath
vsupply vdd 0 {vdd}
vronp ronp 0 dc 0.38 ac 1
vronn ronn 0 dc 0.38
vron1 ron1 0 dc {vdd}
vron2 ron2 0 dc 0
vron3 ron3 0 dc 0
vron4 ron4 0 dc 0

.control
save v(vdd) v(ronp) i(vronp) v(xron.xa) v(xron.xb) v(xron.ya) v(xron.yb)
+ v(xron.d1p) v(xron.s1p) v(xron.s1n) v(xron.d1n) v(xron.d2p) v(xron.s2p) v(xron.s2n) v(xron.d2n)
+ v(xron.d3p) v(xron.s3p) v(xron.s3n) v(xron.d3n) v(xron.d4p) v(xron.s4p) v(xron.s4n) v(xron.d4n)
+ v(xron.op12) v(xron.op34) v(xron.on12) v(xron.on34) v(ronn)

op
let supply = v(vdd)
set supply = "$&supply"

ac lin 1 1meg 1meg
let ron = real((v(xron.d1p) - v(xron.s1p)) / (-i(vronp)))
echo "ron_ohm = $&ron"
let metal = v(ronp) - v(xron.d1p) + v(xron.s1p) - v(xron.xa) + v(xron.xb) - v(xron.s1n) + v(xron.d1n) - v(ronn)
let path1 = real(metal / (-i(vronp)))
set path1 = "$&path1"
let trunk = v(ronp) - v(xron.op12) + v(xron.on12) - v(ronn)
let trunk1 = real(trunk / (-i(vronp)))
set trunk1 = "$&trunk1"

alter vron1 dc = 0
alter vron2 dc = $supply
ac lin 1 1meg 1meg
let metal = v(ronp) - v(xron.d2p) + v(xron.s2p) - v(xron.ya) + v(xron.yb) - v(xron.s2n) + v(xron.d2n) - v(ronn)
let path2 = real(metal / (-i(vronp)))
set path2 = "$&path2"
let trunk = v(ronp) - v(xron.op12) + v(xron.on12) - v(ronn)
let trunk2 = real(trunk / (-i(vronp)))
set trunk2 = "$&trunk2"

alter vron2 dc = 0
alter vron3 dc = $supply
ac lin 1 1meg 1meg
let metal = v(ronp) - v(xron.d3p) + v(xron.s3p) - v(xron.xb) + v(xron.xa) - v(xron.s3n) + v(xron.d3n) - v(ronn)
let path3 = real(metal / (-i(vronp)))
set path3 = "$&path3"
let trunk = v(ronp) - v(xron.op34) + v(xron.on34) - v(ronn)
let trunk3 = real(trunk / (-i(vronp)))
set trunk3 = "$&trunk3"

alter vron3 dc = 0
alter vron4 dc = $supply
ac lin 1 1meg 1meg
let metal = v(ronp) - v(xron.d4p) + v(xron.s4p) - v(xron.yb) + v(xron.ya) - v(xron.s4n) + v(xron.d4n) - v(ronn)
let path4 = real(metal / (-i(vronp)))
set path4 = "$&path4"
let trunk = v(ronp) - v(xron.op34) + v(xron.on34) - v(ronn)
let trunk4 = real(trunk / (-i(vronp)))
set trunk4 = "$&trunk4"

echo "path1_metal_ohm = $path1"
echo "path2_metal_ohm = $path2"
echo "path3_metal_ohm = $path3"
echo "path4_metal_ohm = $path4"
echo "path1_trunk_ohm = $trunk1"
echo "path2_trunk_ohm = $trunk2"
echo "path3_trunk_ohm = $trunk3"
echo "path4_trunk_ohm = $trunk4"
compose paths values $path1 $path2 $path3 $path4
let path_metal = vecmax(paths)
echo "path_metal_ohm = $&path_metal"
.endc

.end
