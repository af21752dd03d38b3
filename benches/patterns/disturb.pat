# Checkerboard, so that both stored values sit in the written column and the written row.
# One-bit writes of 1 and 0 into column 0 of word 5, then full-word writes of 1s and 0s.
state aaaa 5555 aaaa 5555 aaaa 5555 aaaa 5555 aaaa 5555 aaaa 5555 aaaa 5555 aaaa 5555
write 5 ffff 0001
write 5 0000 0001
write 5 ffff ffff
write 5 0000 ffff
read 5
read 4
