# A word of 0s read with the other real row at 0 too, so that every column
# reads 0 against 15 unselected rows at 0. Rows 2 to 15 are the lumped read
# ports of benches/model/read_path.spice.
cells xdut 2
state 0000*16
read 0
