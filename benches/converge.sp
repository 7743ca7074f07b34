converge: whole core from power-on, crests at given solver settings
*------------------------------------------------------------------
* options
*------------------------------------------------------------------
* make converge copies this deck twice with the load of the bench it checks
* and one stop time: once with that bench's options and steps, once at
* reltol 1e-4 with a 5 ps step and ngspice's own trtol.
.option OPTIONS

*------------------------------------------------------------------
* sources, board, DUT
*------------------------------------------------------------------
.include $ROOT/benches/core_board.inc

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
.include $ROOT/build/converge/load.spice

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
save v(sw) v(xcore.xpower.xstage.mid)
tran STEP STOP 0 MAXSTEP uic
wrdata crest.txt v(sw) v(xcore.xpower.xstage.mid)
let points = length(time)
echo "points = $&points"
.endc
.end
