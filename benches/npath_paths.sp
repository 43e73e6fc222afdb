npath switch resistance and drawn path metal, without the transient runs

* one path held on at a time; each reading is a voltage difference along the
* path over the path's own ac current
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

op
let supply = v(vdd)
set supply = "$&supply"

ac lin 1 1meg 1meg
let ron = real((v(xron.d1p) - v(xron.s1p)) / (-i(vronp)))
echo "ron_ohm = $&ron"
let metal = v(ronp) - v(xron.d1p) + v(xron.s1p) - v(xron.xa) + v(xron.xb) - v(xron.s1n) + v(xron.d1n)
let path1 = real(metal / (-i(vronp)))
set path1 = "$&path1"

alter vron1 dc = 0
alter vron2 dc = $supply
ac lin 1 1meg 1meg
let metal = v(ronp) - v(xron.d2p) + v(xron.s2p) - v(xron.ya) + v(xron.yb) - v(xron.s2n) + v(xron.d2n)
let path2 = real(metal / (-i(vronp)))
set path2 = "$&path2"

alter vron2 dc = 0
alter vron3 dc = $supply
ac lin 1 1meg 1meg
let metal = v(ronp) - v(xron.d3p) + v(xron.s3p) - v(xron.xb) + v(xron.xa) - v(xron.s3n) + v(xron.d3n)
let path3 = real(metal / (-i(vronp)))
set path3 = "$&path3"

alter vron3 dc = 0
alter vron4 dc = $supply
ac lin 1 1meg 1meg
let metal = v(ronp) - v(xron.d4p) + v(xron.s4p) - v(xron.yb) + v(xron.ya) - v(xron.s4n) + v(xron.d4n)
let path4 = real(metal / (-i(vronp)))
set path4 = "$&path4"

echo "path1_metal_ohm = $path1"
echo "path2_metal_ohm = $path2"
echo "path3_metal_ohm = $path3"
echo "path4_metal_ohm = $path4"
compose paths values $path1 $path2 $path3 $path4
let path_metal = vecmax(paths)
echo "path_metal_ohm = $&path_metal"
.endc

.end
