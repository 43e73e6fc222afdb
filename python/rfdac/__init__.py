"""Design and measurement code of the bist-rf-dac transmitter."""

FS_HZ = 578.56e6
TS_S = 1.0 / FS_HZ
FC_HZ = 0.75 * FS_HZ
PERIOD_S = 4.0 * TS_S
