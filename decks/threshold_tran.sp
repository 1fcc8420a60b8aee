* Effective thresholds T0 and T1 of one sense amplifier at the bitlines, primed against the data
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../build/cells/sky130_fd_bd_sram__openram_dp_cell.spice
.include ../build/cells/sense_amp.spice
.include ../build/cells/precharge_0.spice
.include ../build/cells/single_level_column_mux.spice
.include ../build/cells/wordline_driver.spice
.include ../build/cells/sky130_fd_sc_hd__inv_1.spice
.include ../build/cells/sky130_fd_sc_hd__buf_4.spice
.param vdd=1.8
.param dual=1
.param data=0
.param tprime=1n
.param tprecharge=1n
.param tedge=50p
.param tprobe=0.5n
.param tlead=0.35n
* trial range
.param window_min=0
.param window_max=1.8n
.param resolution=0.1m
* search start and limit
.param guess0=673p
.param guess1=708p
.param spread=40p
.param trial_limit=40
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
.param t_read_wl={t_read_off-tlead}
.csparam vdd={vdd}
.csparam half={vdd/2}
.csparam low_level={0.1*vdd}
.csparam high_level={0.3*vdd}
.csparam tedge={tedge}
.csparam t_read_wl={t_read_wl}
.csparam window_min={window_min}
.csparam window_max={window_max}
.csparam resolution={resolution}
.csparam tprobe={tprobe}
.csparam guess0={guess0}
.csparam guess1={guess1}
.csparam spread={spread}
.csparam trial_limit={trial_limit}

* read path
Xdriver_a dec_a wl_en wl_a vdd 0 wordline_driver
Xdriver_b vdd prime_wl wl_b vdd 0 wordline_driver
Xload_a vdd vdd vdd vdd wl_a wl1_a vdd 0 sky130_fd_bd_sram__openram_dp_cell m=65
Xload_b vdd vdd vdd vdd wl_b 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell m=65
Xc0_a bl0 br0 vdd vdd wl_a wl1_a vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xc0_b bl0 br0 vdd vdd wl_b 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell
Xc0_u bl0 br0 vdd vdd 0 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell m=126
Xprecharge0 bl0 br0 p_en_bar vdd precharge_0
Vbl1 bl1 0 {vdd}
Vbr1 br1 0 {vdd}
Xmux0 bl0 br0 bl_out br_out sel0 0 single_level_column_mux
Xmux1 bl1 br1 bl_out br_out sel1 0 single_level_column_mux
Xsense bl_out br_out dout en vdd 0 sense_amp

* measured read's enables and loads
Xwl_1 wl_in 0 0 vdd vdd wl_1 sky130_fd_sc_hd__inv_1
Xwl_2 wl_1 0 0 vdd vdd wl_2 sky130_fd_sc_hd__inv_1
Xwl_buf wl_2 0 0 vdd vdd wl_en sky130_fd_sc_hd__buf_4
Xidle_pb idle wl_en vdd vdd sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 m=127
Xidle_pa vdd 0 idle vdd sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 m=127
Xidle_na idle 0 idle_tail 0 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=127
Xidle_nb idle_tail wl_en 0 0 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=127
* wordline enable's replica row
Xdummy_access dummy_node wl_en vdd 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=130
Xdummy_hold dummy_node 0 0 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=130
Xreplica_bl vdd wl_en 0 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15
Xreplica_br vdd wl_en vdd 0 sky130_fd_pr__special_nfet_latch W=0.21 L=0.15
Xreplica_pass 0 wl_en 0 vdd sky130_fd_pr__special_pfet_latch W=0.14 L=0.08
Xs_1 s_in 0 0 vdd vdd s_1 sky130_fd_sc_hd__inv_1
Xs_2 s_1 0 0 vdd vdd s_2 sky130_fd_sc_hd__inv_1
Xs_buf s_2 0 0 vdd vdd s_en sky130_fd_sc_hd__buf_4
Vsense_low sense_low 0 {vdd-0.1}
Xamps vdd sense_low dout_load s_en vdd 0 sense_amp m=32
Ben en 0 V=max(v(s_en), v(prime_sense))

* supply and control
Vdd vdd 0 {vdd}
Vprime_wl prime_wl 0 pwl(0 0 {t_prime_wl} 0 {t_prime_wl+tedge} {vdd} {t_clock} {vdd} {t_clock+tedge} 0)
Vprime_sense prime_sense 0 pwl(0 0 {t_prime_sense} 0 {t_prime_sense+tedge} {vdd} {t_clock} {vdd}
+ {t_clock+tedge} 0)
Vp_en_bar p_en_bar 0 pwl(0 0 {t_prime_off} 0 {t_prime_off+tedge} {vdd} {t_clock} {vdd} {t_clock+tedge} 0
+ {t_read_off} 0 {t_read_off+tedge} {vdd})
Vwl_in wl_in 0 pwl(0 0 {t_read_wl} 0 {t_read_wl+tedge} {vdd})
Vdec_a dec_a 0 pwl(0 0 {t_clock} 0 {t_clock+tedge} {vdd})
Vwl1_a wl1_a 0 pwl(0 0 {t_clock} 0 {t_clock+tedge} {vdd*dual})
Vsel0 sel0 0 {vdd}
Vsel1 sel1 0 0
Vs_in s_in 0 pwl(0 0 1 0)

* stored data
.ic v(xc0_a.q)={vdd*data} v(xc0_a.q_bar)={vdd*(1-data)} v(xload_a.q)={vdd*data} v(xload_a.q_bar)={vdd*(1-data)}
.ic v(xc0_b.q)={vdd*(1-data)} v(xc0_b.q_bar)={vdd*data} v(xc0_u.q)={vdd*(1-data)} v(xc0_u.q_bar)={vdd*data}
.ic v(xload_b.q)={vdd*(1-data)} v(xload_b.q_bar)={vdd*data}

.control
let result = 1e3*resolution
echo "resolution_mv = $&result"
let read = 0
while read < 2
  alterparam data=$&read
  reset
  let sense = 1 - 2*read
  let guess = guess0
  if read = 1
    let guess = guess1
  end
  let step = 0
  let width = 1
  let fail = 0
  let reach = spread
  let side = 0
  let kept = 0
  let passed = 0
  let saturated = 0.5*vdd
  let quantum = 10f
  let window = window_max
  * trial records
  let windows = vector(trial_limit)
  let verdicts = vector(trial_limit)
  let margins = vector(6*trial_limit)
  while step < trial_limit
    * run one trial
    * Round the edge to the 10 fs that the alter line below carries (six digits), so that each
    * trial's window is the one simulated.
    let sense_start = quantum*floor((t_read_wl + window)/quantum + 0.5)
    let window = sense_start - t_read_wl
    let sense_end = sense_start + tedge
    if step = 0
      let stop = sense_start + 1.1n + tprobe
    else
      let stop = sense_start + tedge/2 + sense_delay + tprobe + 10p
    end
    alter @vs_in[pwl] = [ 0 0 $&sense_start 0 $&sense_end $&vdd ]
    tran 20p $&stop
    let latch = sense*(v(xsense.dint_bar) - v(xsense.dint))
    let bitline = sense*(v(br0) - v(bl0))
    meas tran wordline when v(wl_a)=$&half rise=1 from=$&t_read_wl
    meas tran sensed when v(s_en)=$&half rise=1 from=$&sense_start
    let probe = sensed + tprobe
    meas tran margin find latch at=$&probe
    let probe = sensed + 50p
    meas tran margin_50 find latch at=$&probe
    let probe = sensed + 100p
    meas tran margin_100 find latch at=$&probe
    let probe = sensed + 150p
    meas tran margin_150 find latch at=$&probe
    let probe = sensed + 200p
    meas tran margin_200 find latch at=$&probe
    let probe = sensed + 250p
    meas tran margin_250 find latch at=$&probe
    let probe = sensed + 300p
    meas tran margin_300 find latch at=$&probe
    if step = 0
      meas tran low when bitline=$&low_level rise=1 from=$&t_read_wl
      meas tran high when bitline=$&high_level rise=1 from=$&t_read_wl
    end
    setplot const
    let margin = tran.margin
    let elapsed = tran.sensed - tran.wordline
    let windows[step] = window
    let verdicts[step] = 2*(margin gt 0) - 1
    let margins[step] = tran.margin_50
    let margins[trial_limit + step] = tran.margin_100
    let margins[2*trial_limit + step] = tran.margin_150
    let margins[3*trial_limit + step] = tran.margin_200
    let margins[4*trial_limit + step] = tran.margin_250
    let margins[5*trial_limit + step] = tran.margin_300
    if step = 0
      let slope = (high_level - low_level)/(tran.high - tran.low)
      let delay = tran.wordline - t_read_wl - tedge/2
      let sense_delay = tran.sensed - sense_start - tedge/2
      let right_long = margin gt 0
      let hi = window
      let elapsed_hi = elapsed
      let window = delay - sense_delay + window_min
    else
      if step = 1
        let wrong_short = margin le 0
        let lo = window
        let elapsed_lo = elapsed
      else
        * Bracket the measured t, not the edge's time: the sense enable's 50% crossing moves by up
        * to 1 ps between trials 10 fs apart, and only the measured t orders the verdicts.
        if margin gt 0
          let hi = window
          let elapsed_hi = min(elapsed_hi, elapsed)
          let kept = kept*(side = 1) + 1
          let side = 1
        else
          let lo = window
          let elapsed_lo = max(elapsed_lo, elapsed)
          let kept = kept*(side = -1) + 1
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
      let resolvable = quantum*slope lt resolution
      if resolvable = 0
        let fail = 3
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
      * choose the next trial
      let found = 0
      let index = 5
      while index ge 0
        * nearest two usable trials
        let first_size = 1e9
        let second_size = 1e9
        let first_window = 0
        let first_margin = 0
        let second_window = 0
        let second_margin = 0
        let trial = 0
        while trial lt step
          let value = margins[index*trial_limit + trial]
          let size = abs(value)
          if size lt saturated & value*verdicts[trial] gt 0
            if size lt first_size
              let second_size = first_size
              let second_window = first_window
              let second_margin = first_margin
              let first_size = size
              let first_window = windows[trial]
              let first_margin = value
            else
              if size lt second_size
                let second_size = size
                let second_window = windows[trial]
                let second_margin = value
              end
            end
          end
          let trial = trial + 1
        end
        if second_size lt saturated
          let rise = (second_margin - first_margin)/(second_window - first_window)
          if rise gt 0
            let window = first_window - first_margin/rise
            let found = 1
            break
          end
        end
        let index = index - 1
      end
      if found = 1
        * round the estimate away from the nearer end, so that a close estimate ends the search
        * in two trials
        if window - lo lt hi - window
          let window = quantum*ceil((t_read_wl + window)/quantum) - t_read_wl
        else
          let window = quantum*floor((t_read_wl + window)/quantum) - t_read_wl
        end
        * bisect a repeated overshoot
        let outside = (window gt hi) - (window lt lo)
        if outside ne 0 & outside = passed
          let window = (lo + hi)/2
          let outside = 0
        end
        let passed = outside
      else
        let passed = 0
        if step = 2
          let window = guess + delay - sense_delay
        else
          if margin gt 0
            let window = max(hi - reach, (lo + hi)/2)
          else
            let window = min(lo + reach, (lo + hi)/2)
          end
          let reach = 2*reach
        end
      end
      * bisect a one-sided run
      if kept ge 3
        let window = (lo + hi)/2
        let kept = 0
      end
      * keep each trial at least one step inside the bracket, so that it shrinks every time
      let window = max(lo + quantum, min(hi - quantum, window))
    end
  end
  let converged = width lt resolution
  if read = 0
    echo "read0_right = $&right_long"
    if fail ne 1
      echo "read0_resolvable = $&resolvable"
    end
    if fail = 0 | fail = 2
      echo "read0_wrong_short = $&wrong_short"
    end
    if fail = 0
      echo "read0_converged = $&converged"
    end
    if fail = 0 & converged = 1
      let result = 1e12*(elapsed_lo + elapsed_hi)/2
      echo "window0_ps = $&result"
      let result = 1e-9*slope
      echo "slope0_v_per_ns = $&result"
      echo "trials0 = $&step"
      let result = 1e3*(elapsed_hi - elapsed_lo)*slope
      echo "bracket0_mv = $&result"
      let result = 1e12*delay
      echo "delay0_ps = $&result"
      let result = 1e12*sense_delay
      echo "sense_delay0_ps = $&result"
    end
  else
    echo "read1_right = $&right_long"
    if fail ne 1
      echo "read1_resolvable = $&resolvable"
    end
    if fail = 0 | fail = 2
      echo "read1_wrong_short = $&wrong_short"
    end
    if fail = 0
      echo "read1_converged = $&converged"
    end
    if fail = 0 & converged = 1
      let result = 1e12*(elapsed_lo + elapsed_hi)/2
      echo "window1_ps = $&result"
      let result = 1e-9*slope
      echo "slope1_v_per_ns = $&result"
      echo "trials1 = $&step"
      let result = 1e3*(elapsed_hi - elapsed_lo)*slope
      echo "bracket1_mv = $&result"
      let result = 1e12*delay
      echo "delay1_ps = $&result"
      let result = 1e12*sense_delay
      echo "sense_delay1_ps = $&result"
    end
  end
  let read = read + 1
end
.endc
.end
