# Reads and bit-masked writes alternating at 20 MHz, with all-zero reads among them
# Registers on the same clock edge drive the pins, each changing once a cycle,
# as a typical workload for the supply current. The checkerboard drives them to
# the complement outside their stated setup and hold.
inputs registered
write 0 0000 ffff
read 0
write 9 ffff ffff
read 9
write 0 a5a5 00ff
read 0
write 9 0000 f0f0
read 9
write 6 0000 ffff
read 6
write 0 ffff ff00
read 0
write 9 0f0f 0ff0
read 9
write 6 3c3c 0000
read 6
write 0 0000 ff00
read 0
write 15 0000 ffff
read 15
write 9 ffff ffff
read 9
write 15 8001 8001
read 15
