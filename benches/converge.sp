converge: whole core at reltol 1e-4 and a 5 ps step
*------------------------------------------------------------------
* options
*------------------------------------------------------------------
* make converge copies this deck with the load and the stop time of the
* bench it checks; its crests are held against that bench's own.
.option method=trap reltol=1e-4 vntol=1e-4 abstol=1e-10 chgtol=1e-13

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
tran 5p STOP 0 5p uic
wrdata crest.txt v(sw) v(xcore.xpower.xstage.mid)
let points = length(time)
echo "points = $&points"
.endc
.end
