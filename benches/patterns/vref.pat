# The same read of zeros with TM 0 and with TM 1. TM changes in an idle cycle, while
# CEN is already high. Word 7 is read between them so that DOUT moves.
state 0000*7 ffff 0000*8
read 3
read 7
idle
tm 1
idle
read 3
