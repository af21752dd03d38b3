# Two reads of inverse words, so that the second turns every DOUT over, half
# of them rising and half falling. The access time of the model is compared
# with this run.
state 5555 aaaa 0000*14
read 0
read 1
