* Effective thresholds T0 and T1 of one sense amplifier at the bitlines, primed against the data
*
* The read path of port 0 for one sense amplifier sample: column 0 with its 128 bit cells,
* precharge and mux, the mux of column 1 with its bitlines held precharged, and the wordline
* drivers of the two accessed rows with the load of the other 62 columns (one instance each,
* m = 62). The bit cells are held at their nominal models, so each bitline falls at the nominal
* slope and takes the amplifier's pull through the mux as it does in the read path, while the
* sense amplifier, mux, precharge and drivers keep the kit's mismatch.
*
* Each trial is one cycle of the macro's control order with ideal enables of tedge: a priming
* read of row b (the opposite data) at the long window tprime, precharge for tprecharge, and
* the read of row a with s_en rising a trial window after wl_en, 50% to 50%. A trial reads right
* when the latch, 100 ps after s_en 50%, leans to the stored value. The search runs in this one
* ngspice run, so the mismatch draw stays, and keeps the boundary bracketed: bisection, with
* regula falsi on the latch margin once neither end is saturated, until the bracket is narrower
* than resolution in bitline differential at this run's slope. The deck prints t at the
* boundary, from wordline 50% to s_en 50%, which the threshold study turns into T0 and T1. A read
* that is wrong at window_max, right at window_min after wordline 50%, or not bracketed within
* 40 trials, fails.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../build/cells/sky130_fd_bd_sram__openram_dp_cell.spice
.include ../build/cells/sense_amp.spice
.include ../build/cells/precharge_0.spice
.include ../build/cells/single_level_column_mux.spice
.include ../build/cells/wordline_driver.spice
.param vdd=1.8
.param dual=1
.param data=0
.param tprime=1n
.param tprecharge=1n
.param tedge=50p
* shortest trial from wordline 50%, longest from wl_en 50%, both to s_en 50%
.param window_min=0
.param window_max=1.5n
.param resolution=0.1m
.temp 27

* Set the bit cell devices' mismatch slopes to zero after the kit's section, so that the cells
* stay nominal; their spread enters the yield engine through the slope.
.param sky130_fd_pr__special_nfet_latch__tox_slope=0
.param sky130_fd_pr__special_nfet_latch__vth0_slope=0
.param sky130_fd_pr__special_nfet_latch__voff_slope=0
.param sky130_fd_pr__special_nfet_latch__nfactor_slope=0
.param sky130_fd_pr__special_pfet_latch__tox_slope=0
.param sky130_fd_pr__special_pfet_latch__vth0_slope=0
.param sky130_fd_pr__special_pfet_latch__voff_slope=0
.param sky130_fd_pr__special_pfet_latch__nfactor_slope=0

* cycle times
.param t_prime_off=0.2n
.param t_prime_wl={t_prime_off+50p}
.param t_prime_sense={t_prime_wl+tprime}
.param t_clock={t_prime_sense+0.3n}
.param t_read_off={t_clock+tprecharge}
.param t_read_wl={t_read_off+50p}
.csparam vdd={vdd}
.csparam half={vdd/2}
.csparam low_level={0.1*vdd}
.csparam high_level={0.3*vdd}
.csparam prime_end={t_prime_sense+tedge}
.csparam clock_end={t_clock+tedge}
.csparam tedge={tedge}
.csparam t_read_wl={t_read_wl}
.csparam t_prime_sense={t_prime_sense}
.csparam t_clock={t_clock}
.csparam window_min={window_min}
.csparam window_max={window_max}
.csparam resolution={resolution}

* read path
Xdriver_a dec_a wl_en wl_a vdd 0 wordline_driver
Xdriver_b dec_b wl_en wl_b vdd 0 wordline_driver
Xload_a vdd vdd vdd vdd wl_a wl1_a vdd 0 sky130_fd_bd_sram__openram_dp_cell m=62
Xload_b vdd vdd vdd vdd wl_b 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell m=62
Xc0_a bl0 br0 vdd vdd wl_a wl1_a vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xc0_b bl0 br0 vdd vdd wl_b 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xc0_u bl0 br0 vdd vdd 0 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell m=126
Xprecharge0 bl0 br0 p_en_bar vdd precharge_0
Vbl1 bl1 0 {vdd}
Vbr1 br1 0 {vdd}
Xmux0 bl0 br0 bl_out br_out sel0 0 single_level_column_mux
Xmux1 bl1 br1 bl_out br_out sel1 0 single_level_column_mux
Xsense bl_out br_out dout s_en vdd 0 sense_amp

* supply and enables; the trial s_en edge is set by the search below
Vdd vdd 0 {vdd}
Vp_en_bar p_en_bar 0 pwl(0 0 {t_prime_off} 0 {t_prime_off+tedge} {vdd} {t_clock} {vdd} {t_clock+tedge} 0
+ {t_read_off} 0 {t_read_off+tedge} {vdd})
Vwl_en wl_en 0 pwl(0 0 {t_prime_wl} 0 {t_prime_wl+tedge} {vdd} {t_clock} {vdd} {t_clock+tedge} 0
+ {t_read_wl} 0 {t_read_wl+tedge} {vdd})
Vdec_a dec_a 0 pwl(0 0 {t_clock} 0 {t_clock+tedge} {vdd})
Vdec_b dec_b 0 pwl(0 {vdd} {t_clock} {vdd} {t_clock+tedge} 0)
Vwl1_a wl1_a 0 pwl(0 0 {t_clock} 0 {t_clock+tedge} {vdd*dual})
Vsel0 sel0 0 {vdd}
Vsel1 sel1 0 0
Vs_en s_en 0 pwl(0 0 1 0)

* stored data: row a holds the value read, every other cell the opposite
.ic v(xc0_a.q)={vdd*data} v(xc0_a.q_bar)={vdd*(1-data)} v(xload_a.q)={vdd*data} v(xload_a.q_bar)={vdd*(1-data)}
.ic v(xc0_b.q)={vdd*(1-data)} v(xc0_b.q_bar)={vdd*data} v(xc0_u.q)={vdd*(1-data)} v(xc0_u.q_bar)={vdd*data}
.ic v(xload_b.q)={vdd*(1-data)} v(xload_b.q_bar)={vdd*data}

.control
let read = 0
while read < 2
  alterparam data=$&read
  reset
  let sense = 1 - 2*read
  let step = 0
  let limit = 40
  let width = 1
  let side = 0
  let fail = 0
  let window = window_max
  while step < limit
    * run one trial
    let sense_start = t_read_wl + window
    let sense_end = sense_start + tedge
    let probe = sense_start + tedge/2 + 100p
    let stop = probe + 10p
    alter @vs_en[pwl] = [ 0 0 $&t_prime_sense 0 $&prime_end $&vdd $&t_clock $&vdd $&clock_end 0 $&sense_start 0 $&sense_end $&vdd ]
    tran 20p $&stop
    let latch = sense*(v(xsense.dint_bar) - v(xsense.dint))
    let bitline = sense*(v(br0) - v(bl0))
    meas tran wordline when v(wl_a)=$&half rise=1 from=$&t_read_wl
    meas tran margin find latch at=$&probe
    if step = 0
      meas tran low when bitline=$&low_level rise=1 from=$&t_read_wl
      meas tran high when bitline=$&high_level rise=1 from=$&t_read_wl
    end
    setplot const
    let margin = tran.margin
    if step = 0
      let slope = (high_level - low_level)/(tran.high - tran.low)
      let delay = tran.wordline - t_read_wl - tedge/2
      let right_long = margin gt 0
      let hi = window
      let margin_hi = margin
      let window = delay + window_min
    else
      if step = 1
        let wrong_short = margin le 0
        let lo = window
        let margin_lo = margin
      else
        if margin gt 0
          let hi = window
          let margin_hi = margin
          if side = 1
            let margin_lo = margin_lo/2
          end
          let side = 1
        else
          let lo = window
          let margin_lo = margin
          if side = -1
            let margin_hi = margin_hi/2
          end
          let side = -1
        end
      end
    end
    destroy all
    if step = 0
      if right_long = 0
        let fail = 1
        break
      end
    end
    if step = 1
      if wrong_short = 0
        let fail = 2
        break
      end
    end
    let step = step + 1
    if step gt 1
      let width = (hi - lo)*slope
      if width lt resolution
        break
      end
      * next trial: regula falsi where neither end is saturated, else bisection
      let window = (lo + hi)/2
      if abs(margin_hi) lt 0.5*vdd
        if abs(margin_lo) lt 0.5*vdd
          let window = lo + (hi - lo)*margin_lo/(margin_lo - margin_hi)
        end
      end
      * keep each trial a half resolution inside the bracket, so that it shrinks every time
      let guard = 0.5*resolution/slope
      let window = max(lo + guard, min(hi - guard, window))
    end
  end
  let converged = width lt resolution
  if read = 0
    echo "read0_right = $&right_long"
    if fail ne 1
      echo "read0_wrong_short = $&wrong_short"
    end
    if fail = 0
      echo "read0_converged = $&converged"
    end
    if fail = 0 & converged = 1
      let result = 1e12*((lo + hi)/2 - delay)
      echo "window0_ps = $&result"
      let result = 1e-9*slope
      echo "slope0_v_per_ns = $&result"
      echo "trials0 = $&step"
      let result = 1e3*width
      echo "bracket0_mv = $&result"
      let result = 1e12*delay
      echo "delay0_ps = $&result"
    end
  else
    echo "read1_right = $&right_long"
    if fail ne 1
      echo "read1_wrong_short = $&wrong_short"
    end
    if fail = 0
      echo "read1_converged = $&converged"
    end
    if fail = 0 & converged = 1
      let result = 1e12*((lo + hi)/2 - delay)
      echo "window1_ps = $&result"
      let result = 1e-9*slope
      echo "slope1_v_per_ns = $&result"
      echo "trials1 = $&step"
      let result = 1e3*width
      echo "bracket1_mv = $&result"
      let result = 1e12*delay
      echo "delay1_ps = $&result"
    end
  end
  let read = read + 1
end
.endc
.end
