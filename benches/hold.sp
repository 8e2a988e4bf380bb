hold
.option method=gear rshunt=1e12 vntol=1e-7 reltol=5e-4
.param level=0.8 top=0.8 tfall=1.015m
xdut vdd 0 rst bor33
crst rst 0 1p

* a fall is preceded by a power-up to 3.3 V, because the DC operating point at 3.3 V does not converge on SG13G2
vdd vdd 0 pwl(0 0 5u 0 15u {top} {tfall} {top} {tfall + 10u} {level} {tfall + 1.01m} {level})

.control
let failed = 0
foreach start 0 3.3
  foreach level 0.8 1.2 1.6 2.0 2.3 2.6
    alterparam level = $level
    if $start eq 0
      alterparam top = $level
      alterparam tfall = 1.015m
      set tstop = 1.015m
    else
      alterparam top = 3.3
      alterparam tfall = 600u
      set tstop = 1.61m
    end
    reset
    * the kit's poly resistor turns negative far beyond its rated voltage, and a long time step can land the
    * solver there, so the run is repeated with a shorter largest step while Y is out of range
    foreach step 5u 2u 1u
      tran 0.1u $tstop 0 $step
      meas tran m_ymax max v(xdut.y)
      if m_ymax le 3.6
        break
      end
    end

    * the window is built from samples because meas max from a crossing time can take the sample before the crossing
    let window = time lt 0
    if $start eq 0
      echo "rise to $level V"
      let window = time ge (5u + 10u * 0.8 / $level)
    else
      echo "fall to $level V"
      meas tran m_start find v(rst) at=600u
      if m_start lt 1.65
        echo "Error: RESET_N is at $&m_start V at 3.3 V before the fall, so the block is not released"
      end
      let early = (v(rst) lt 0.1) * (time ge 600u) * (time le 630u)
      if vecmax(early) gt 0
        let window = integ(early) gt 0
        let low_us = (vecmin(time + 1 - early) - 610u) * 1e6
        echo "fall_low_us = $&low_us"
      else
        echo "RESET_N has not fallen below 0.1 V within 20 us of VDD reaching $level V"
        let failed = failed + 1
      end
    end

    * samples outside the window read 0 V, so a window spent below 0 V reads 0 V
    if vecmax(window) gt 0
      let reset_max_v = vecmax(v(rst) * window)
      echo "reset_max_v = $&reset_max_v"
    end
    if m_ymax gt 3.6
      echo "Error: the solution left the physical range (Y reached $&m_ymax V)"
    end
  end
end
if failed gt 0
  echo "Error: $&failed falls gave no hold window"
end
.endc
.end
