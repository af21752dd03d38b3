# Checkerboard and its inverse on every word from a supply ramp, then a read
# that returns the value DOUT holds. Word r holds bit c as (r + c) mod 2.
# write the checkerboard, rising
write 0 aaaa ffff
write 1 5555 ffff
write 2 aaaa ffff
write 3 5555 ffff
write 4 aaaa ffff
write 5 5555 ffff
write 6 aaaa ffff
write 7 5555 ffff
write 8 aaaa ffff
write 9 5555 ffff
write 10 aaaa ffff
write 11 5555 ffff
write 12 aaaa ffff
write 13 5555 ffff
write 14 aaaa ffff
write 15 5555 ffff
# read it and write the inverse, rising
read 0
write 0 5555 ffff
read 1
write 1 aaaa ffff
read 2
write 2 5555 ffff
read 3
write 3 aaaa ffff
read 4
write 4 5555 ffff
read 5
write 5 aaaa ffff
read 6
write 6 5555 ffff
read 7
write 7 aaaa ffff
read 8
write 8 5555 ffff
read 9
write 9 aaaa ffff
read 10
write 10 5555 ffff
read 11
write 11 aaaa ffff
read 12
write 12 5555 ffff
read 13
write 13 aaaa ffff
read 14
write 14 5555 ffff
read 15
write 15 aaaa ffff
# read the inverse, falling; word 15 is read right after its write
read 15
read 14
read 13
read 12
read 11
read 10
read 9
read 8
read 7
read 6
read 5
read 4
read 3
read 2
read 1
read 0
# inverse words 0 and 2 are equal, so this read holds every bit of DOUT
read 2
