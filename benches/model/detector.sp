model detector: reading against class-E crests, droop and ladder taps
*------------------------------------------------------------------
* detector.sp  detector reading over the crest set, droop, taps
*------------------------------------------------------------------

*------------------------------------------------------------------
* options
*------------------------------------------------------------------
.option method=gear reltol=1e-3 noinit

*------------------------------------------------------------------
* parameters
*------------------------------------------------------------------
.include $SIGNOFF_HEADER
.param crest0   = $CREST0
.param crest1   = $CREST1
.param crest2   = $CREST2
.param crest3   = $CREST3
.param crest4   = $CREST4
.param release  = 50n
.param cmp_load = $COMPARATOR_INPUT_C
.csparam vdd_cs = {vdd}

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
Vdd     vdd      0    {vdd}
Vaux    vaux     0    {vaux}
Vvref   vref_src 0    {1.0 + 0}
Rvref   vref_src vref 100
Evref   vref_det 0    vref 0 1                      $ the added detectors must not load vref
Vclk    clk_src  0    pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclk    clk_src  clk  50

* class-E crests of the crest set
* Every shape of benches/crest_shapes.inc drives two detectors, one at each
* height around the trips, and the narrowest shape drives five more from
* 2.5 to 5.0 V for the reading's straight line and the droop detector. The
* first reading, at the strobe 100 ns on, is within 1 mV of the settled
* readings of later cycles, so one control cycle is run. Each crest is taken
* as the source's height: a 5 ps run reads 5.0003 V at sw for 5.0 V. The
* last detector's crests stop when the first reset ends, so that its hold
* droops from a crest's level.
.include $ROOT/benches/crest_shapes.inc
Bsw0    src0     0    v = crest0 * v(crest_narrowest)
Bsw1    src1     0    v = crest1 * v(crest_narrowest)
Bsw2    src2     0    v = crest2 * v(crest_narrowest)
Bsw3    src3     0    v = crest3 * v(crest_narrowest)
Bsw4    src4     0    v = crest4 * v(crest_narrowest)
Bswd    srcd     0    v = time < release || v(det_reset) > vdd/2 ? crest4 * v(crest_narrowest) : vdd
Rsw0    src0     sw0  3                             $ about the switch stack's on-resistance
Rsw1    src1     sw1  3
Rsw2    src2     sw2  3
Rsw3    src3     sw3  3
Rsw4    src4     sw4  3
Rswd    srcd     swd  3
$SHAPE_SOURCES

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
* vdet carries both comparators' inputs and its wire, each tap one input
Cdet0   vdet0    0    {8f + 2*cmp_load}
Cdet1   vdet1    0    {8f + 2*cmp_load}
Cdet2   vdet2    0    {8f + 2*cmp_load}
Cdet3   vdet3    0    {8f + 2*cmp_load}
Cdet4   vdet4    0    {8f + 2*cmp_load}
Cdetd   vdetd    0    {8f + 2*cmp_load}
$SHAPE_LOADS
Chi     vth_hi   0    {8f + cmp_load}
Clo     vth_lo   0    {8f + cmp_load}
Cstrobe strobe   0    10f
Creset  det_reset 0   20f

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
.include $SIGNOFF_NETLIST
Xphase  clk strobe det_reset vref vdd 0 phase_gen
Xref    vref vth_hi vth_lo det_reset vaux vdd 0 threshold_ref
Xdet0   sw0 vdet0 det_reset vref     vaux vdd 0 peak_detector
Xdet1   sw1 vdet1 det_reset vref_det vaux vdd 0 peak_detector
Xdet2   sw2 vdet2 det_reset vref_det vaux vdd 0 peak_detector
Xdet3   sw3 vdet3 det_reset vref_det vaux vdd 0 peak_detector
Xdet4   sw4 vdet4 det_reset vref_det vaux vdd 0 peak_detector
Xdetd   swd vdetd det_reset vref_det vaux vdd 0 peak_detector
$SHAPE_DETECTORS

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
save v(strobe) v(det_reset) v(vth_hi) v(vth_lo) v(vdet0) v(vdet1) v(vdet2) v(vdet3) v(vdet4) v(vdetd)
$SHAPE_SAVES
tran 10p 102n 0 20p
let half = vdd_cs / 2

* readings at the strobe that ends the first cycle
let m_sample = -1
meas tran m_sample when v(strobe)=$&half rise=1 td=50n
if m_sample < 0
  echo "sample_s = nan"
else
  echo "sample_s = $&m_sample"
end
meas tran m_vdet0 find v(vdet0) at=$&m_sample
meas tran m_vdet1 find v(vdet1) at=$&m_sample
meas tran m_vdet2 find v(vdet2) at=$&m_sample
meas tran m_vdet3 find v(vdet3) at=$&m_sample
meas tran m_vdet4 find v(vdet4) at=$&m_sample
meas tran m_vth_hi find v(vth_hi) at=$&m_sample
meas tran m_vth_lo find v(vth_lo) at=$&m_sample
echo "vdet_0_v = $&m_vdet0"
echo "vdet_1_v = $&m_vdet1"
echo "vdet_2_v = $&m_vdet2"
echo "vdet_3_v = $&m_vdet3"
echo "vdet_4_v = $&m_vdet4"
$SHAPE_MEASURES
echo "vth_hi_v = $&m_vth_hi"
echo "vth_lo_v = $&m_vth_lo"

* droop with the crests stopped as the reset releases the hold
let m_release = -1
meas tran m_release when v(det_reset)=$&half fall=1
let t_from = m_release + 5n
let t_to = m_release + 25n
meas tran m_from find v(vdetd) at=$&t_from
meas tran m_to find v(vdetd) at=$&t_to
let droop = (m_from - m_to) / (t_to - t_from) * 1e-6
if m_release < 0 or t_to > m_sample
  echo "droop_v_per_us = nan"
else
  echo "droop_v_per_us = $&droop"
end
.endc
.end
