# Two inverse words in the two real rows, so that both reads with TM 0 turn
# every DOUT over. The other rows hold 0s, as their lumped read ports do.
state 5555 aaaa 0000*14
read 0
read 1
tm 1
read 0
