*------------------------------------------------------------------
* reading_gain.ctl  detector chain gain for the reading
*------------------------------------------------------------------
* reading = 4.4 V + 5 (vdet - vth_lo) / read_gain, with the gain of the
* divider, lift and follower chain centred over the corners
let read_gain = 0.7685
