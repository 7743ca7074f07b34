model comparator_noise: input noise and input capacitance at the decision bias
*------------------------------------------------------------------
* comparator_noise.sp  comparator noise from .noise, input load
*------------------------------------------------------------------

*------------------------------------------------------------------
* options
*------------------------------------------------------------------
.option reltol=1e-4 noinit

*------------------------------------------------------------------
* parameters
*------------------------------------------------------------------
.include $SIGNOFF_HEADER
.param common = $COMMON_MODE

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
Vdd     vdd      0    {vdd}
Vcm     cm       0    {common}
Vin     inp      cm   dc 0 ac 1
Vinn    inn      cm   0
Vclk    clk      0    0                             $ strobe low: preamplifier settled, latch in reset

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
Cout    out      0    5f                            $ kit buffer input

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
.include $SIGNOFF_NETLIST
Xcmp    inp inn clk out vdd 0 comparator

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1

* preamplifier gain to the latch pair
ac lin 1 100k 100k
let m_gain = mag(v(xcmp.pb) - v(xcmp.pa))
echo "preamp_gain = $&m_gain"
set gain = "$&m_gain"

* input load on vdet, below the filter's corner
ac lin 1 20meg 20meg
let m_cin = imag(-i(vin) / v(inp)) / (2 * pi * 20e6)
echo "input_c_f = $&m_cin"

* noise at the latch pair
* ngspice has no periodic noise analysis, so the latch's own noise is left out
* and the preamplifier's output noise, referred through its gain, stands for
* the comparator's. It is taken from 100 kHz, since slower flicker acts as
* offset over a settling, to 1 GHz, about the bandwidth of the latch's
* integration; above that the output keeps a floor of a few nV/rtHz, which
* would dominate the integral and which the latch averages away.
noise v(xcmp.pb, xcmp.pa) vin dec 20 100k 1g
let m_total = onoise_total
let m_input = onoise_total / $gain
echo "onoise_total_v = $&m_total"
echo "noise_v_rms = $&m_input"
setplot previous
let m_floor = vecmin(onoise_spectrum)
echo "onoise_min = $&m_floor"
.endc
.end
