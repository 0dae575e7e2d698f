two-pole loop whose load side at the break is 10k and 2p, so that a voltage injection alone reads high
.param vin = 0.6

* load side: the input of an ideal buffer
rload gate 0 10k
cload gate 0 2p
ebuffer buffered 0 gate 0 1
rpole buffered pole 1k
cpole pole 0 2p

* source side: a transconductance of 10 mS per volt of vin that pulls current out of sense
gforward sense 0 pole 0 {vin*10m}
rsource sense 0 10k
csource sense 0 2p

vinj gate sense dc 0 ac 0
iinj 0 sense dc 0 ac 0

.end
