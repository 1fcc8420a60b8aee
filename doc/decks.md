# Deck notes

The decks in `decks/` simulate the read path of port 0 of `sram_1rw1r_32_256_8_sky130`, from the
bit cell to the timer that launches its enables. This document gives each deck's circuit, its
control order and the figures it prints. The list of decks, the read path that three of them
share, its lumped cells and the source of its enables are in *IDRAS*, section Decks, and are not
repeated here. The hazards and workarounds stay as comments in the decks.

## Shared parts

### Enable loads

`readpath.sp`, `readpath_mc.sp`, `threshold_tran.sp` and `timer_tran.sp` load each enable as the
macro does.

| load | on | written as |
|---|---|---|
| the accessed row's `wordline_driver` | wordline enable | one instance, its wordline carrying 66 cells |
| the 127 idle wordline drivers | wordline enable | the four devices of `nand2_dec` with its row input low, device by device, each with `m = 127` |
| the replica row | wordline enable | the wl0 devices of the 65 dummy cells of `dummy_row_0` and of the replica cell, device by device, with the column bitlines at VDD and the replica cell's node Q low |
| 32 sense amplifiers | each sense enable | one `sense_amp` instance with `m = 32`, its inputs held 100 mV apart so that each amplifier resolves |

Every device draws its own mismatch, and an m-multiplied instance draws one for all its copies.
An m-multiplied load therefore keeps its capacitance near nominal, while every chain stage draws
its own.

### Control order

`readpath.sp`, `readpath_mc.sp` and `threshold_tran.sp` run one cycle of the macro's control
order with the same cycle times.

| phase | starts at | what happens |
|---|---|---|
| priming | `t_prime_off` = 0.2 ns | precharge goes off, an ideal edge enables row b's driver 50 ps later, and another enables the amplifiers `tprime` after that: a read of the opposite data at a long window |
| clock | `t_clock`, 0.3 ns after the priming amplifiers' edge | the priming enables fall, precharge is on for `tprecharge`, the decoder moves to row a, and port 1's wordline of row a rises when port 1 reads |
| read | `t_read_off` = `t_clock + tprecharge`, the end of precharge | the measured read's enables rise as each deck's section gives |

The priming read uses ideal enables on row b's driver and on the behavioural sources that drive
the measured amplifiers' enables. Row a holds the value read and every other cell of the path the
opposite, so the priming read leaves each amplifier holding the opposite data. Each deck takes
the bitline differential and the latch in its read's direction, so both are positive for a read
that goes right: a read is right when its latch leans to the stored value. Every edge is taken at
50% of VDD.

## Read path with its timer (`readpath_mc.sp`)

Two read paths share the accessed rows a and b: path 0 reads a 0 and path 1 a 1. In each column
the 126 unaccessed cells store the opposite of the measured cell. Port 1's wordline of row a is
high through the measured read and its bitlines stay precharged, as in the dual-port read. The
timer launches the measured read from one clock as in the timer study: clkinv_2 into dfxtp_1,
then m inv_1 stages and a buf_4 to `wl_en`, and for each read its own n inv_1 stages and buf_4 to
its sense enable, with a trim capacitor on the second stage.

The chains and trims lie in the plan block between `* ==== test windows: written by` and
`* ==== end of test windows ====`. `idras validate --plan` chooses and writes them, and the
block's comment lines give each read's measured nominal t. `idras validate` reads the block back,
so leave it to the plan.

After the priming and clock phases, the launch leads the end of precharge by `tlaunch`:

| time | event |
|---|---|
| 0.1 ns | the first falling clock edge captures D low |
| `t_clock` | D rises with the clock |
| `t_launch` = `t_read_off - tlaunch` | the falling clock edge launches Q high, and the timer raises `wl_en` and then each sense enable |
| `t_read_off` | precharge goes off |

The flip-flop's slave latch starts with Q low. The deck prints, for each read r:

| figure | meaning |
|---|---|
| `fail_read0`, `fail_read1` | 1 when the read is wrong: its latch, 10 ps before the end of the run, does not lean to the stored value |
| `t_wl2saen0_ps`, `t_wl2saen1_ps` | t, from wordline 50% to sense enable 50% |
| `v_sain0_mv`, `v_sain1_mv` | V_SAin, the bitline differential in the read's direction at sense enable 50% |
| `quiet_before_launch_v` | the highest voltage of `wl_en` and both sense enables before the launch, which stays low whatever state the flip-flop starts in |

## Reduced read path (`readpath.sp`)

The circuit of `readpath_mc.sp` without the timer's clock, flip-flop and long chains. The measured
cell is an instance with `m = strength`, so that you can read a weaker or a stronger cell. With
`dual = 1`, port 1's wordline of row a is high through the measured read and its bitlines stay
precharged; with `dual = 0` port 1 is idle.

In the read phase, the wordline-enable edge leads the end of precharge by `tlead`, and each
sense-enable edge follows it by `window0` (read 0) or `window1` (read 1). The run ends at least
`tprobe` after each sense enable's 50%.

| figure | meaning |
|---|---|
| `slope0_v_per_ns`, `slope1_v_per_ns` | K, the slope of the bitline differential between its 10% and 30% of VDD crossings, from wordline 50% |
| `window0_ps`, `window1_ps` | t, from wordline 50% to sense enable 50% |
| `sain0_mv`, `sain1_mv` | V_SAin at sense enable 50% |
| `read0_right`, `read1_right` | 1 when the latch leans to the stored value at the end of the run, 10 ps before it stops |
| `probe0_ps`, `probe1_ps` | time from sense enable 50% to the end of the run |
| `wordline_high_v` | the peak of row a's wordline after precharge ends |

## Sense amplifier thresholds (`threshold_tran.sp`)

The read path of port 0 for one sense amplifier sample: column 0 with its 128 bit cells,
precharge and mux, the mux of column 1 with its bitlines held precharged, and the wordline
drivers of rows a and b, each row loaded by the other 63 columns and the 2 replica columns as one
instance with `m = 65`. The bit cells are held at their nominal models, so each bitline falls at
the nominal slope and takes the amplifier's pull through the mux as in the read path, while the
sense amplifier, mux, precharge and drivers keep the kit's mismatch. The measured read's enables
come from the timer's last stages as in `readpath.sp`: an ideal edge of `tedge` into two inv_1
stages and a buf_4. `s_en` carries 32 amplifiers, and the measured amplifier's enable follows it
through a behavioural source. Row a holds the value read (`data`) and every other cell the
opposite.

### Search

Each trial is one cycle of the control order. The read's wordline-enable edge leads the end of
precharge by `tlead`, and its sense-enable edge follows a trial window later; the control block
sets that edge for each trial. A trial reads right when the latch, `tprobe` after `s_en` 50%,
leans to the stored value. The read 0, the read 1 and all their trials run in one ngspice run, so
the mismatch draw stays. The control block records each trial's window, its verdict (+1 right,
-1 wrong) and its latch margins at six probes.

1. The first trial sets `window_max` between the two enable edges and runs long enough to measure
   the slope and the delay of each enable. A read wrong there fails. Later trials stop `tprobe`
   plus 10 ps after their expected `s_en` 50%.
2. The second trial sets `window_min` from wordline 50% to `s_en` 50%. A read right there fails.
3. Each later trial takes the secant of the latch margin at the latest of six probes, 50 to
   300 ps after `s_en` 50%, that has two trials unsaturated and of their verdict's sign, the two
   nearest the boundary. Where no probe has them, the third trial tries the nominal boundary
   `guess0` or `guess1`, and later ones step from the last trial towards the far end by `spread`,
   doubling, until the boundary is bracketed. A poor guess costs trials, not accuracy.
4. A secant estimate past an end of the bracket is taken once, next to that end; past the same
   end again, the trial bisects. When the same end has moved on three trials running, the next
   trial bisects.
5. The search keeps the boundary bracketed until the bracket is narrower than `resolution` in
   bitline differential at this run's slope. A read not bracketed within `trial_limit` trials
   fails.

Trials lie on the 10 fs grid that the edge's six printed digits allow. The verdict is monotone in
the measured t and not quite in the edge's own time, so the bracket is the latest wrong and the
earliest right trial in measured t.

### Figures

Each flag is printed only when the checks before it passed, and the figures below
`read0_converged` only for a converged read. The threshold study turns t into T0 and T1.

| figure | meaning |
|---|---|
| `resolution_mv` | the search's resolution in bitline differential |
| `read0_right`, `read1_right` | 1 when the read is right at `window_max` |
| `read0_resolvable`, `read1_resolvable` | 1 when one 10 fs step moves the bitline differential by less than the resolution |
| `read0_wrong_short`, `read1_wrong_short` | 1 when the read is wrong at `window_min` |
| `read0_converged`, `read1_converged` | 1 when the bracket closed within `trial_limit` trials |
| `window0_ps`, `window1_ps` | t at the boundary, from wordline 50% to `s_en` 50%: the middle of the measured t of the latest wrong and the earliest right trial |
| `slope0_v_per_ns`, `slope1_v_per_ns` | this run's K, 10% to 30% of VDD |
| `trials0`, `trials1` | the trials taken |
| `bracket0_mv`, `bracket1_mv` | the bracket's width in bitline differential |
| `delay0_ps`, `delay1_ps` | from the middle of the wordline-enable input edge to wordline 50% |
| `sense_delay0_ps`, `sense_delay1_ps` | from the middle of the sense-enable input edge to `s_en` 50% |

## Timer (`timer_tran.sp`)

The clock drives clkinv_2, whose output clocks a dfxtp_1. From its Q run four chains of inv_1
stages, each ending in a buf_4: two drive a wordline enable (m = 2 and m = 6 stages) and two a
sense enable (n = 6 and n = 10 stages), so that the pairs (m, n) = (2, 6) and (6, 10) share n - m.
Each wordline enable carries the loads of the table in Enable loads, its decoded row's driver
lifting a wordline across the port 0 access devices of 64 columns and 2 replica columns. Each
sense enable carries 32 amplifiers.

The first falling clock edge, at 0.1 ns, captures D low. D rises at 1.5 ns, and the second falling
edge, at `t_launch` = 2 ns, launches Q high. Every figure is taken on that edge.

| figure | meaning |
|---|---|
| `clock_to_q_ps` | the flip-flop's launch, clkinv_2 output to Q |
| `stage_w2_1_ps` to `stage_s10_10_ps` | each inv_1 stage, 50% to 50% |
| `driver_w2_ps`, `driver_s6_ps`, `driver_w6_ps`, `driver_s10_ps` | each buf_4 |
| `wordline_driver_2_ps`, `wordline_driver_6_ps` | each wordline driver, enable to wordline |
| `window_2_6_ps`, `window_6_10_ps` | t of each pair, from wordline 50% to sense enable 50%, the frame of the bitline slope |
| `enables_2_6_ps`, `enables_6_10_ps` | the window between the enables of each pair |
| `stage_mean_ps` | the mean delay of this sample's 20 stages driven by an inv_1 |
| `wl_en_2_rise_ps`, `s_en_6_rise_ps`, `wl_en_6_rise_ps`, `s_en_10_rise_ps` | each enable's rise, 10% to 90% |

## Bitline capacitance (`bitline_cap.sp`)

Column 0 of the read path with every wordline low: 128 bit cells (rows a and b, and the 126
unaccessed cells as one instance with `m = 126`), the precharge, both muxes with column 1's
bitlines held precharged, and the sense amplifier, as before a measured read. One copy is
discharged on bl0 (a read 0) and one on br0 (a read 1); each copy's cells and its amplifier's
previous result hold the data opposite to its read.

Precharge runs for `tprecharge` and turns off as in the read path. From 0.1 ns later, `itest`
discharges one bitline of each copy. The deck prints `capacitance0_ff` and `capacitance1_ff`:
`itest` times the time that the bitline differential takes from 10% to 30% of VDD, the range over
which the slope study measures K, over that 20% of VDD.

## Device grid (`iread_dc.sp`, `leak_dc.sp`)

The two device decks set no temperature of their own, so that signoff can run them at any corner;
IDRAS writes `.temp` after the seed. The grid study runs each deck once per sample over all its
points: `idras/decks.py` repeats the deck's control block for each point, after `alterparam vdd`
and `reset` where VDD changes and `option temp` at each temperature, and prints `point = k` before
each pass. A sample keeps its mismatch draws across `reset`, and `tests/test_grid.py` holds each
point of such a run to the single deck at that point with the same seed.

## Read current (`iread_dc.sp`)

Four bit cells, each on its own bitline sources at VDD, one source per measured side. A read 0
stores Q low and pulls bl0; a read 1 stores Q high and pulls br0. Port 1 is idle in two cells
and reads the same row at the same time in the other two, its bitlines at VDD.

| figure | meaning |
|---|---|
| `iread0_ua`, `iread1_ua` | I_read of a read 0 and a read 1, port 1 idle |
| `iread0_dual_ua`, `iread1_dual_ua` | the same with port 1 reading the same row |
| `low_read0_v` to `low_dual1_v` | each cell's stored low node |

## Leakage (`leak_dc.sp`)

One unaccessed cell with both wordlines low and its bitlines at VDD. Q is low, so the full VDD
stands across the bl0 access device. The deck prints `leak_pa`, its natural log `ln_leak`, and
`low_leak_v`, the stored low node.

## Read current sweep (`iread_sweep.sp`)

Three cells at the nominal models: one storing 0, one storing 1 and one unaccessed. One source
sweeps bl0 of the cell storing 0, br0 of the cell storing 1 and bl0 of the unaccessed cell from
0 to VDD in 10 mV steps, each through its own zero-volt sense source.

| figure | meaning |
|---|---|
| `sweep_read0_ua`, `sweep_read1_ua` | each read's current with the bitline at VDD |
| `sweep_leak_pa` | the unaccessed cell's leakage with the bitline at VDD |
| `opposite_read0_ua`, `opposite_read1_ua` | the current of each read cell's other bitline |

The deck writes the two read currents over the sweep to `sweep.raw` for the report's I-V plot.

## Devices (`device_mc.sp`)

One device of each model and size in the port 0 read path cells, alone and fully on. Each NMOS
has its drain and gate at VDD and its source and body at ground; each PMOS has its drain and gate
at ground and its source and body at VDD. A zero-volt source in each drain measures the current,
which the deck prints in uA as `i_<model>_w<width>_l<length>_ua`.

## Reduced macro (`macro_read.sp`, `macro_write.sp`)

Both decks include a reduced macro that `idras/macro.py` writes from the kit's netlist, and drive
it through its own pins. Its subckt keeps the name `sram_1rw1r_32_256_8_sky130` and all 123 ports.
Inside, each leaf gate of the netlist is kept or left out:

| kept | why |
|---|---|
| `control_logic_rw`, `control_logic_r`, the row and column address flip-flops | whole, by name |
| the cells of rows 0 and 1 in columns 0 and 1, and the replica and dummy cells on those rows and on `wl_en0` and `wl_en1` | bit 0 behind the 2:1 column mux, the two accessed rows, the replica columns |
| the precharge of columns 0 and 1 and of each replica bitline, both muxes, amplifier 0, write driver 0 | bit 0's data path |
| every gate behind a kept gate's input | the decoder path of rows 0 and 1, the mux select buffer, the write-mask gate and the flip-flops of `din0[0]` and `wmask0[0]` |

Each gate left out that touches a kept net becomes a load copy: gates of one kind on the same kept
nets are one instance with `m` their count, their outputs float on private nodes, and their other
inputs sit at gnd (bitlines at VDD; an amplifier copy's `br` at gnd, so that it resolves).
`tests/test_macro.py` holds every kept net's connected gate width to the full netlist's. Each
port's `delay_chain` is rebuilt with the stage count asked for, each stage one `pinv_20` with four
`pinv_20` loads as in the kit, and a trim capacitor sits on the output of its first stage (on
`rbl_bl_delay` for one stage).

`macro_read.sp` clocks both ports together with one 8 ns clock of 50 ps ramps, chip select low.
Cycle 1 reads row 1, cycle 2 row 0 and cycle 3 row 1, so that the read 0 and the read 1 each follow
a read of the opposite data; the row address moves at the falling ramp before its cycle. Cycle 3's
high phase is `shift` (0.5 ns) longer, so the edge that starts a read is the one from which the
wordline keeps its delay (`idras/access.py`, `starting_edge`). Row 0
holds 0 and row 1 holds 1 in column 0, and column 1 holds the opposite. Every kept bitline starts
at VDD by `.ic`, because the operating point can leave it low and a first wordline onto low
bitlines writes the cell. The step is bounded at 10 ps. Each port prints:

| figure | meaning |
|---|---|
| `pP_wordline_after_fall_ps`, `pP_wordline_after_rise_ps` | the read 0's wordline 50% after the falling and the rising clock edge of its cycle |
| `pP_read1_wordline_after_fall_ps`, `pP_read1_wordline_after_rise_ps` | the same for the read 1, in the longer cycle |
| `pP_wl_en_transition_ps` | wl_en's rise, 10 to 90% |
| `pP_read0_t_ps`, `pP_read1_t_ps` | t, the accessed wordline 50% to s_en 50% |
| `pP_read0_replica_ps`, `pP_read0_chain_ps`, `pP_read0_enable_ps` | t's parts: wordline to the replica bitline's 50% fall, through the chain to `rbl_bl_delay` 50%, and on to s_en |
| `pP_read0_sain_mv` | the read 0's bitline differential at s_en 50% |
| `pP_read1_access_ps` | the falling clock edge to dout 50% in the read 1 |
| `pP_read1_sense_to_dout_ps` | s_en 50% to dout 50% in the read 1 |
| `pP_read0_from_rise_ps`, `pP_read0_from_fall_ps` | dout's fall in the read 0's cycle, from its rising and its falling edge |
| `pP_read0_transition_ps`, `pP_read1_transition_ps` | dout's fall and rise, 90 to 10% and 10 to 90% |
| `pP_read0_precharge_ps`, `pP_read1_precharge_ps` | p_en_bar's low time, 50% to 50%, in each read's cycle |
| `pP_read0_right`, `pP_read1_right` | 1 when dout holds the data at the end of the cycle |

A read 0 moves dout only at the rising edge, when the precharge reopens the amplifier, so its verdict
alone would pass a read that senses nothing; the run fails instead, because t needs s_en's rise.

`macro_write.sp` holds port 0 alone. Cycle 1 reads row 0, which sets the control logic's state
(from the operating point alone, w_en and the wordline started high and wrote the cell before the
first edge); cycle 2 writes 1 into bit 0 of row 0, which starts at 0, and cycle 3 reads it; cycle 4
writes 0 into row 1, which starts at 1, and cycle 5 reads it, all with `wmask0[0]` high. The inputs
move `hold` (3 ns) past the rising edge before their cycle, after port 0's flip-flops have sampled
(about 2 ns after clk0 rises). It prints whether each write stored its data at the end of its
cycle and whether each read gave it back, the w_en pulse of the first write and the precharge
after it. A cycle check sets the clock's `high` and `low` phases (half the period by default) and
judges the writes by `write_right`: both cells hold their written values at the end of the run,
`settle` (3 ns) past cycle 6's rising edge, after each cell's read. The deck solves with KLU.

## Read arcs and cycle (`macro_arcs.sp`)

The Liberty's read arcs and cycle checks run on the reduced macro at the window. Each port has its
own clock: cycle 1 is 8 ns at a 50% duty cycle, and cycles 2 and 3 have the phases `highP` and
`lowP`, 4 ns each unless a cycle check shortens them. Port 0 reads rows 0, 1 and 0 of column 0 and
port 1 rows 1, 0 and 1 of column 1, so each port reads 0, 1 and 0, and the two never share a cell
or a bitline. Each row address moves `hold` (3 ns) past the rising edge before its cycle: port 0's
flip-flops sample about 2 ns after clk0 rises, after the falling edge of a short high phase. `slewP` is the clock's 10 to 90% time, its ramp `slewP / 0.8`, and `loadP` the
capacitor on `doutP`. The deck solves with KLU, which took 118 CPU-seconds against 159 for one run
and moved every arc by under 3 ps. By default the run stops `tail` (6 ns) after cycle 3's rising
edge; a cycle check sets `t_stop` past cycle 4's.

| figure | meaning |
|---|---|
| `pP_cell_rise_ps`, `pP_rise_transition_ps` | cycle 2's falling edge to dout 50% in the read 1, and dout's 10 to 90%, from the run's last rising 10% crossing |
| `pP_cell_fall_ps`, `pP_fall_transition_ps` | cycle 3's rising edge to dout 50%, where the precharge returns the amplifier to zero, and dout's 90 to 10% |
| `pP_t_ps` | t of the read 1 |
| `pP_read1_right`, `pP_read0_right` | 1 when s_en reaches 90% of VDD, as the threshold deck's enable does, and dout is high (read 1, cycle 2) or low (read 0, cycle 3) for most of the time that it is there |
| `pP_sensed_read1_ps`, `pP_sensed_read0_ps` | the time s_en spends above 90% in each read |
| `pP_precharge_ps` | p_en_bar's low time after cycle 3's rising edge |
| `pP_works` | 1 when both reads are right and the precharge is no shorter than `tprecharge`, the threshold deck's 1 ns |

The verdicts integrate over fixed spans, from `sense_after` (2 ns) past each read's falling edge to
the same point of the next, so a read that fails gives a 0 rather than a measure that finds no
crossing. By then the last read's s_en has fallen on both ports, and the next one has not risen.
In arcs mode the read 0 of cycle 3 is cut off, and `pP_works` means nothing.

## Setup and hold (`macro_constraints.sp`, `flop_setup.sp`)

Each trial runs one rising edge of one port's clock on the reduced macro at the window, and judges
the access that follows it. The run starts with every cell of bit 0 holding its row's number (row r
holds r), every kept bitline precharged, and each port's chip-select flip-flop deselected by `.ic`,
so that nothing moves before the edge whatever the operating point leaves in the other flip-flops.
The clock rises at `edgeP` (its 50% point), stays high for `high` (4 ns, as in the arcs deck's
reference cycle) and falls; `idras` ends the run (`t_stop`) 4 ns and a quarter of the clock's
ramp later, after port 0's sense enable has passed 90% at a 1,600 ps clock. `relatedP` and `constrainedP` are
the clock's and the inputs' 10 to 90% times, each a straight ramp of that time over 0.8.

Each input of the port moves once, from `<pin>_from` to `<pin>_to` with its 50% point at `<pin>_at`.
A setup trial moves the checked input onto the level that the edge must capture, its setup before
the edge; a hold trial starts it there and moves it off, its hold after the edge. Every other input
rests at its operation's level, and the idle port's clock stays low with its chip select high.
Port 0 works on column 0 and port 1 on column 1, each on the row that `addr<P>[1]` selects:

| input | operation | right when captured 0 | right when captured 1 |
|---|---|---|---|
| `addr0`, `addr1` | read | the read gives row 0's 0 | the read gives row 1's 1 |
| `csb0`, `csb1` | read of row 1 | the sense enable fires and the read gives 1 | the sense enable stays below 90% |
| `web0` | row 1, din 0, mask 1 | the write stores 0 over the 1, and the sense enable stays low | the read gives 1 and the cell keeps it |
| `din0` | write with the mask set | row 1, which held 1, stores 0 | row 0, which held 0, stores 1 |
| `wmask0` | write of 0 into row 1 | row 1 keeps its 1 | row 1 stores 0 |

`pP_works` is 1 when the sense enable does what the operation asks (for a read, reaches 90% of VDD
with dout at the row's level for most of the time that it is there), and both cells of the port's
column hold the levels the operation leaves. A line that ends in `$ port P` names port P's own
nets: `idras` drops the other port's lines to run one port's netlist alone (M3), in its own runs
and in `decks/macro_constraints_port0.sp`, the generated bench deck of signoff's port 0
configuration. On the whole reduced macro, with every line kept, the idle port's verdict is also 1.

The search starts at a guess, steps away from it by a doubling step until the verdict turns, then
bisects to 1% of the value or 1 ps, whichever is larger; a verdict that does not turn within 8
steps fails. Each searched point is then tried 30% short of its value. A point where a trial works
below a value that failed, or where the trial 30% short works, is reported as not monotonic with
both values, and its table is left out of the Liberty; the search samples the arrival only at its
own trials, so a narrower window of failure goes unseen.

`flop_setup.sp` runs the macro's `dff` alone, its clock pin driven by the points of `clk_buf0`
that `idras characterise constraints` records from the reduced macro (`models/tt_1v80_25C/
flop_clock.csv`), its D moving as addr0's does. Its verdict is Q's level at the clock's falling
edge. It has no load on Q.

## Input capacitance (`macro_pins.sp`)

With both clocks low, every connected input (`din0[0]`, `wmask0[0]`, `addr0`, `addr1`, `csb0`,
`csb1`, `web0`) rises at `t1` and falls at `t2`, each from its own source, and then both clocks
rise and fall. Each pin's capacitance is the charge its source delivers from the ramp's start to
`settle` (1 ns) past its end, over VDD, in fF. The other bits of `din0` and `wmask0` are
unconnected in the reduced macro.

## Replica path (`macro_replica.sp`)

Port 0's replica path as shipped, written in the deck from the kit's subckts rather than by
`idras/macro.py`: a ramp on wl_en with the reduced macro's 10 to 90% time drives the accessed
row's `wordline_driver` (64 cells and the two replica columns' cells on its wordline) and the
replica cell of `wl_en0`, which discharges the replica bitline with the column's other 127
replica cells and its dummy cell and precharge. The kit's 9-stage `delay_chain`, loaded by
`pinv_0` and `pnand2_1` as in `control_logic_rw`, drives `pand3_0` into 32 amplifiers. It prints
t, the wordline 50% to s_en 50%, and the same three parts as `macro_read.sp`.
