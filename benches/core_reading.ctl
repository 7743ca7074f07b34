*------------------------------------------------------------------
* core_reading.ctl  detector reading error in every control cycle
*------------------------------------------------------------------
* Included in a whole-core bench's control block after its tran, with
* read_cycles set to the number of whole 100 ns cycles in the run. The
* reading is taken at the end of each acquisition window and held against
* the true sw peak of the same window. The core is simulated from its flat
* netlist (make core), where the monitor's net vdet is xmonitor_vdet.
.include $ROOT/benches/reading_gain.ctl
let read_worst = -1
let read_count = 0
let read_cycle = 5
dowhile read_cycle < read_cycles
  let t_from = read_cycle*100e-9 + 60e-9
  let t_at = read_cycle*100e-9 + 99.95e-9
  let read_peak = -1
  let read_det = -1
  let read_lo = -1
  meas tran read_peak max v(sw) from=$&t_from to=$&t_at
  meas tran read_det find v(xcore.xmonitor_vdet) at=$&t_at
  meas tran read_lo find v(xcore.xmonitor_vth_lo) at=$&t_at
  if read_peak < 0 or read_det < 0 or read_lo < 0
    echo "reading measure failed in cycle $&read_cycle"
    quit 1
  end
  if read_peak ge 2.5 and read_peak le 5.0
    let read_value = 4.4 + 5 * (read_det - read_lo) / read_gain
    let read_error = abs(read_value - read_peak)
    echo "cycle $&read_cycle: true peak $&read_peak V, reading $&read_value V"
    let read_count = read_count + 1
    if read_error > read_worst
      let read_worst = read_error
    end
  end
  let read_cycle = read_cycle + 1
end
if read_count < 1
  echo "no control cycle with its true peak between 2.5 and 5.0 V"
  quit 1
end
echo "reading_cycles = $&read_count"
echo "reading_error_v = $&read_worst"
