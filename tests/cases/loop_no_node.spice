* The loop measurement pointed at a node that does not exist: it must fail
gfirst middle 0 driven 0 1m
rmiddle middle 0 10k
gsecond 0 driving middle 0 1m
rdriving driving 0 20k
rdriven driven 0 20k
vinject driven driving dc 0 ac 0
iinject 0 driving dc 0 ac 0

.control
set loop_from = driving
set loop_to = nowhere
.endc
.include $ROOT/tb/measure/loop.control
.end
