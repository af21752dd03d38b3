# Eight cycles for timing a whole-macro run
idle
write 3 aaaa ffff
write 12 5555 ffff
read 3
read 12
write 3 5555 ffff
read 3
read 12
