drain current noise of one ring stage's devices, each copy held at the terminal voltages of one phase
* .noise reads wrong with KLU, so this deck runs without it
$DEVICES

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
$ANALYSES
.endc
.end
