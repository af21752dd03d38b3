# Word 0 holds 1s and every other word 0s. Word 0 is written to 0 with its pull-ups
# 3 sigma slow and read in the next cycle, then a settled word of zeros is read with
# every unselected row at 0, the whole array is written to 1s and the same word is
# read as 1s with every unselected row at 1.
state ffff 0000*15
write 0 0000 ffff
read 0
read 1
write 0 ffff ffff
write 1 ffff ffff
write 2 ffff ffff
write 3 ffff ffff
write 4 ffff ffff
write 5 ffff ffff
write 6 ffff ffff
write 7 ffff ffff
write 8 ffff ffff
write 9 ffff ffff
write 10 ffff ffff
write 11 ffff ffff
write 12 ffff ffff
write 13 ffff ffff
write 14 ffff ffff
write 15 ffff ffff
read 1
