# Word 0 holds 1s and every other word 0s. A word of zeros is read with 14
# unselected rows at 0, word 0 is written to 0 with its pull-ups 3 sigma slow and
# read in the next cycle, then a settled word of zeros is read with every
# unselected row at 0. The deck then starts the array again with every word at 1
# and runs the first cycle alone, which reads a word of 1s with every unselected
# row at 1.
state ffff 0000*15
rerun 1 ffff*16
read 1
write 0 0000 ffff
read 0
read 1
