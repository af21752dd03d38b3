# Eight cycles for timing a whole-macro run. Every input changes at its stated
# hold after CLK rises, so each write closes with the next word at the latches:
# writes to neighbouring rows with inverse data, a read after a write and a
# write after a read.
idle
write 4 aaaa ffff
write 5 5555 ffff
read 4
write 4 5555 ffff
read 5
write 5 aaaa ffff
read 5
