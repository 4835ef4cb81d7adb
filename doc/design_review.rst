Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic against the specification. The table below keeps each finding with its failing case, its severity, the fix and the test or run that covers it. A second reading of the plan added the four cases in the second table. Runs named here are schematic runs unless marked otherwise, and the figures they gave are in the closing section of each block's note in doc/notes/.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - With C3 = 1.5 pF behind 4.4 kΩ the pump node sees poles at 3.9 and 94 MHz, and the margin falls to 45° (41.6° at loop gain ×1.5), with the bandwidth at ×1.5 reaching 4.5 MHz.
     - The filter is solved as one network with the measured vtune load: R1 14 kΩ, C1 25 pF, C2 1.0 pF, R3 6 kΩ, C3 0.2 pF.
     - model/loopfilter.py with its tests; the filter was solved again with the measured varactor load (0.10 to 0.28 pF, benches/vco.py small-signal): 2.42 MHz and 63° at the plan's 180 MHz/V; with the slope measured at lock in the tt fit (262 MHz/V, benches/corner.py) it gives 3.53 MHz and 63°. The model bench fits the pump's gain near lock (1.23 to 1.37 times its settled current at code 2, because the current overshoots in each short pulse, doc/notes/model-pump-gain.md), and with pll_ctrl's table at code 2 in every band it gives 2.78 to 3.56 MHz at tt, 2.19 to 2.85 MHz at ss and 3.13 to 3.80 MHz at ff, with at least 62.1° (sign-off run of d0bd550, the tank fitted on the loop bench's VCO points; 2.68 to 3.69, 1.75 to 3.14 and 3.45 to 3.93 MHz with the earlier spread points in the run of a1e16e0, doc/notes/model-fit.md). Code 1 would take ss under 1.5 MHz and code 3 takes ff past 4 MHz.
   * - R2
     - high
     - The band search can keep a band whose range misses the target, and with the loop railed the count still reads W, so lock is declared and lol never rises.
     - vtmon flags vtune outside 0.4 to 0.8 V, CLOSE steps the band once and raises cal_fail after two steps, lock needs the count and the vtune window, and the model sweeps the reference in steps under a quarter band step.
     - pll_ctrl's self-checking bench (tests/logic/logic_bench.py, around the real-number model with the tt parameter file) locks a reference at each band boundary inside the reference range, and ends in cal_fail with the pump off for a reference below and above the range. The model bench sweeps 245 to 255 MHz at 18 points 0.59 MHz apart (0.24 %, under a quarter band step) in both output modes. vtmon is measured by benches/vtmon.sp.
   * - R3
     - high
     - Supply jitter at ss exceeds 2 ps through the output path on the raw supply, vbv at the full Kvco, and an LDO with too little headroom.
     - The output path runs from VDDO, a second LDO instance. vbm, vba and vbv leave the bias block through RC filters of at least 23 dB at 10 MHz. The LDO is sized for 100 mV of headroom at 15 mA.
     - blocks/pll.sp holds both LDO instances (Xldol for VDDL, Xldoo for VDDO). The bias block's lines end in single slow sections (vbm 200 kΩ into 29 pF, vba and vbv 150 kΩ into 20 pF), and benches/bias_trim.sp gives about 60 dB from the supply to vbm at 10 MHz; benches/ldo.sp gives -22.4 to -28.7 dB on both instances at their own loads over tt, ss and ff (doc/notes/bias-noise.md, ldo-psrr.md). The supply bench (benches/supply.py, in the model bench) prints each path's deterministic jitter; the row is still unmet at tt and ss, and its figures are in signoff/pending.
   * - R4
     - high
     - A plain TSPC ÷2 at ss, 125 C and VDDL 0.97 V may stop near 4.5 GHz or divide at a wrong ratio.
     - The first design step of the divider is a bench of the first stage alone, driven as in the circuit, at ss with VDDL 0.98 V up to 6.3 GHz.
     - benches/prediv_speed.sp. Run at ss with VDDL 0.98 V: the first TSPC cut reached 4.0 GHz (5.0 GHz at tt) after three recorded attempts (doc/notes/prediv-speed.md), which led to the current-mode front of the second review (R11, R14). The current-mode prediv, clocked by vcobuf from a tank-like source and loaded by div2, divides by exactly 4 from 5.5 GHz to 9.0 GHz at ss and to the top of the sweep (10.0 GHz) at tt and ff, and benches/fbdiv.sp gives 24.00 at 6.0 and 6.3 GHz at all three corners. The loop bench's transistor run at tt counts 24 VCO cycles in every reference cycle; ss and ff wait for the VCO's trim search (rows divide_count and divide_count_high pending).
   * - R5
     - high
     - With the reference stopped, pll_ctrl freezes with locked high and the pump holds DN, so the ADC gets a slow clock that is flagged as locked.
     - A watchdog in the fb_cnt domain, two flops that each clk level resets, clears locked, raises lol and turns the pump off within three reference periods, with no clk edge needed. pd reaches the enables asynchronously.
     - The logic bench's cases reference_lost, reference_lost_late and reference_lost_high_pump: locked clears, lol rises and the pump turns off within 20 ns of the stop; vtune moves 22 to 40 mV (VCO 0.15 % low at pump code 2) and then holds, and relock takes 2.3 to 2.5 µs with the codes kept (doc/notes/logic-reference-watchdog.md). Its case pd_reference_stopped powers the PLL down with the reference stopped.
   * - R6
     - high
     - After standby at 125 C and a wake at 27 C with the kept trim code, the VCO runs below target amplitude and nothing flags it.
     - TRIM keeps a 2-LSB margin, the kept code is checked on every wake, and a fall of amp_ok while locked raises lol.
     - The logic bench's standby cases: a wake with the kept codes, a wake after a drift that the 2-LSB margin absorbs, a wake where amp_ok is low at the kept code (TRIM runs again), and amp_ok lost while locked (lol). The frozen-code temperature runs are `make drift` (doc/notes/temperature-drift.md).
   * - R7
     - high
     - One serial corner job of VCO fit, ISF and the transistor cycles takes 47 to 205 minutes.
     - Parallel ngspice runs inside each command bench, a physical tank fit from a few runs, and the time per step measured on the first benches.
     - Time per step measured: about 6 ms in a VCO bench run, 5.6 ms in the settling run and 16 ms for the whole transistor PLL at tt with KLU (64 ns in 270 s), so the loop bench keeps the two-run method. Every ngspice run of every bench takes one of the machine's cores from a shared set of lock files (sim/ngspice.py). Measured by hand, one bench at one corner: the VCO bench's sign-off variant takes 14, 16 and 30 CPU-minutes at tt, ss and ff, the loop bench 23, 23 and 28, and the model bench 22, 24 and 32 (fit, model runs, ISF and .noise budget, supply bench). Benches at one corner share each identical ngspice run through a store of runs (sim/ngspice.py, doc/notes/simulation-store.md). The sign-off run of d0bd550 took 4821 s and 502.9 CPU-minutes on a machine about twice as slow per simulation as that of a1e16e0 (3404 s, 354 CPU-minutes), so it stays above 60 minutes and the 200 CPU-minutes that a 2-core machine allows (ci-cpu-time in signoff/pending); `.ci/run` prints its CPU time.
   * - R8
     - medium
     - A ÷2 to ÷4 change retimed on the wrong edge gives the ADC a 50 ps pulse, and obuf idles at its trip point in standby.
     - odiv changes its select only while both stages are low and stops low on en. obuf clamps its input while disabled.
     - benches/odiv_mode.sp, run at tt, ss and ff on the current-mode odiv. Not yet covered: at tt the output stops 1.1 ns after the first ÷2 to ÷4 change, at ff the shortest pulse is 139.6 ps and six of ten disables leave the output high, and ss gives no output (doc/notes/odiv-current-mode.md). Listed in signoff/pending as odiv-mode-change.
   * - R9
     - medium
     - A single-ended TSPC ÷2 and an unbalanced taper leave 4 to 6 % of duty error at sf and fs before mismatch.
     - odiv has complementary outputs merged by cross-coupled inverters, and obuf is balanced. No trim code is used.
     - benches/duty.sp (signoff rows duty_low and duty_high, 12 mismatch samples at five corners). Not yet met: without mismatch tt gives 48.4 to 52.2 % and ff 47.8 to 49.5 %, fs 42.1 to 46.2 %, and ss, sf and tt with mismatch give no output, because the CMOS stages after odiv's converters are too slow at 3 GHz on 1.0 V.
   * - R10
     - medium
     - A MOS varactor's slope falls at the ends of its range, so at the low end the bandwidth drops under 1.5 MHz.
     - Kvco is taken as the local slope at five vtune points, and lock is held inside 0.4 to 0.8 V.
     - benches/corner.py fits the locked band at 0.3, 0.4, 0.6, 0.8 and 0.9 V and prints the local slopes; benches/vco.py gives the slope range over every band. At tt band 6 the local slope is 180, 206, 235, 143 and 107 MHz/V at 0.3, 0.4, 0.6, 0.8 and 0.9 V, and 263 MHz/V from the cubic at the lock point of 0.549 V (loop bench's fit at tt in `make loop`, schematic).

Findings on the current-mode front
----------------------------------

The first transistor loop showed that no CMOS gate divides at the VCO rate on VDDL, and the plan moved every node at that rate to current mode. These findings came from a reading of the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R11
     - high
     - No TSPC or CMOS gate divides at 6.12 GHz on VDDL at ss, so the loop counts no 24 and odiv gives no output.
     - vcobuf, both stages of prediv and odiv's first divide-by-2 are current-mode latches, and the TSPC chain starts at 1.5 GHz.
     - benches/prediv_speed.sp (10.0 GHz at tt and ff, 9.0 GHz at ss) and benches/fbdiv.sp (24.00 at 6.0 and 6.3 GHz at tt, ss and ff, also with the keepers of R16). The loop bench's transistor run counts 24 in every reference cycle at the corners where the VCO's trim search passes (signoff/pending names the others). odiv's conversion is R12.
   * - R12
     - high
     - A latch swinging 0.35 V a side into self-biased inverters never reaches full swing at 3.06 GHz on 1.0 V.
     - A biased differential stage with PMOS loads between the current-mode stages and the merge.
     - Open. doc/notes/odiv-select-current-mode.md and odiv-converter.md record the converters tried at ss (PMOS current-source loads gave 0.17 to 0.90 V, still a near-sine that the CMOS stages pass with a gain near one), so duty_low and duty_high stay pending at ss and sf.
   * - R13
     - high
     - Nine CMOS stages in the output path and 0.45 ns in the feedback path add 3.4 ps of supply jitter at ss.
     - Each path is budgeted from its schematic delay at ss, and the LDO rejects 18 dB at 10 MHz on VDDL and 20 dB on VDDO.
     - benches/ldo.sp: -23.3 dB (VDDL) and -23.4 dB (VDDO) at ss, each at its instance's load. benches/supply.py prints each path's share through the loop: at ss VCO 1.18, feedback 0.34, bias 0.21 and output 1.33 ps, 3.06 ps in the worst phase of every path, so supply_jitter stays pending (doc/notes/supply-jitter.md). The VCO's share is the largest: a 10 MHz ripple on the regulators' supply moves it by about 200 MHz per volt of the ripple that reaches VDDL. That figure is not VDDL's own pushing (-23 MHz/V at DC), which rises with frequency and was not measured as a curve.
   * - R14
     - high
     - The current-mode divide-by-2 at ss reaches about 5.9 GHz with rppd at its worst case, against the 6.62 GHz needed.
     - vcobuf gives at least 0.3 V a side at ss, and the latches are sized for 6.9 GHz at ss, 125 C, VDDL 0.98 V, rppd worst case.
     - benches/prediv_speed.sp, clocked by vcobuf from a tank-like source and loaded by div2: 9.0 GHz at ss, 10.0 GHz at tt and ff. vcobuf swings 0.61 V peak to peak a side at ss and 6.9 GHz (doc/notes/vcobuf-gain.md).
   * - R15
     - medium
     - out_en falls 60 ps into a high half period, obuf clamps at once and the ADC gets a 60 ps pulse.
     - odiv gives a retimed stopped output once its stop has taken effect, and obuf clamps from that.
     - benches/odiv_mode.sp (ten disable phases, no pulse under 150 ps). Open: the bench fails (odiv-mode-change in signoff/pending). The real-number model's disable cases pass with the retimed stop (tests/logic/logic_bench.py).
   * - R16
     - medium
     - With the reference stopped for 18 µs at 125 C, the TSPC divide-by-2 of the logic clock floats and toggles by itself.
     - div2 gets weak keepers on its dynamic nodes.
     - benches/div2_hold.sp stops the clock for 20 µs, low and high: the state is kept with no spurious edge at tt, ss (125 C) and ff (-40 and 125 C), and internal nodes drift 30 to 49 mV against 343 to 465 mV without the keepers. The keepers lower div2's top speed at ss from 3.5 to 2.75 GHz, 1.8 times the 1.53 GHz it needs (doc/notes/div2-keepers.md).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - fix
     - status
   * - 1
     - The vbm filter's 0.22 µs time constant leaves about 2.5 LSB of a trim step after the 0.4 µs that TRIM allows, so amp_ok is read too early and TRIM settles on too high a code.
     - The bias block has a fast input. While it is high, and for about 0.45 µs after it falls, a buffer drives vbm from the DAC past the filter.
     - Fixed. pll_ctrl holds fast high through START and TRIM, and the bias block holds its trim buffer on vbm for about 0.45 µs after fast falls, because the last code arrives on that edge. benches/bias_trim.sp drives fast as pll_ctrl does: 400 ns after the first step (code 31 to 16) vbm is within -0.03, 0.13 and -0.09 LSB of its final value at tt, ss and ff, 400 ns after the last code within -0.16 to -0.19 LSB, and it moves at most 0.19 LSB once the buffer lets go (doc/notes/bias-noise.md).
   * - 2
     - Overlap measured over 0.3 to 0.9 V hides holes in the 0.4 to 0.8 V window in which the logic accepts lock.
     - The VCO bench measures the binding overlap over 0.4 to 0.8 V and prints the wide figure beside it.
     - Handled in the bench: overlap_pct is taken over 0.4 to 0.8 V and overlap_wide_pct over 0.3 to 0.9 V (benches/vco.py).
   * - 3
     - A band chosen at one temperature has no reserve for the tank's drift after lock.
     - vbv gets a temperature slope against the measured drift, and frozen-code runs from -40 to 125 C are added.
     - Still open and listed (temperature-drift). The first VCO measured +113 ppm/K below 27 C and -20 ppm/K above at fixed codes, so a frozen band can run out of the window; vbv is now a regulated 1.0 V without a temperature slope.
   * - 4
     - pd is a register bit clocked by the reference, so power-down cannot be written with the reference stopped.
     - pd becomes a direct input that gates the enables asynchronously, combined with the register bit.
     - Not built yet. The rule is in the logic's description in the pending list (logic), and the case is listed there.

Findings on the corners
-----------------------

The loop was read again once it locked at tt, ss and ff: the output path with short runs at ss, and every sign-off bench for what it runs and what it costs. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R17
     - high
     - Duty bench at ss with mismatch: 3 of 12 samples give no output. odiv's latches never saturate (74 % of vcobuf's swing reaches their clock), so their offset is a DC shift that buffers 1 and 2 amplify until pseudo-differential buffer 3 stops switching.
     - Remove the offset before any stage can clip, and clock the latches at vcobuf's full swing.
     - Open (duty_low, duty_high in signoff/pending). The duty bench now takes VDDO from a regulator and the clock from a tank-like source at the corner (doc/notes/duty-input.md); 2 samples still give no output at ss.
   * - R18
     - high
     - Duty at ss spans 36.7 to 58.0 %: no feedback sees out, so slicing, a width ratio and obuf's taper set the duty.
     - A continuous duty-cycle loop from out's mean to the first CMOS stage's trip point, held through stops and mode changes.
     - Open, with R17.
   * - R19
     - high
     - Supply-induced jitter at ss 3.41 ps against 2 ps: obuf's five stages at a fanout of 1.6 give 0.85 ps/mV of the output edge, and the VCO adds 1.47 ps through its main-pair gate coupling to VDDL.
     - A shorter obuf once the duty loop holds the duty, odiv's biases from the bias block, and less gate coupling in the VCO.
     - Open (supply_jitter in signoff/pending).
   * - R20
     - medium
     - Mode change: the output latch does not settle in one VCO period, the coupled first CMOS stage sags over a ÷4 low phase, the selects switch mid-phase, and at ss the ÷4 stack misses edges; the mode bench's 200-crossing test lets lost pulses through.
     - ÷4 from a second current-mode ÷2, the select and stop retimed so that a change only lengthens a low phase, and the bench counts out's edges against the divider's.
     - Open (odiv-mode-change in signoff/pending).
   * - R21
     - high
     - After calibration band 6 moves about 80 MHz from -40 to 125 C, as wide as its lock window, and the trim kept at 27 C gives 0.634 V at -40 C against the 0.70 V threshold.
     - A gate bias that tracks the main pair's threshold, and a varactor bias or tuning reserve that covers the tank's drift, with frozen-code runs and a model case.
     - Open (temperature-drift, corner-crossings in signoff/pending).
   * - R22
     - high
     - The sign-off took 503 CPU-minutes and 80 minutes on 8 cores with a store of ngspice runs shared between benches and with the fault copies, and several bench inputs were tt values or defaults at every corner.
     - The store removed, so every bench and every fault copy makes its own runs. VCO runs on a light deck that takes the bias block and regulators from the bench's own operating point behind their output network; the settling run stops when vtune leaves 0.3 to 0.9 V; shorter spur runs; the model's tank on its own points. Pushing, regulator and path loads, the varactor load, the pump code and the pump bias measured at the corner.
     - doc/notes/signoff-time.md (CPU-minutes by bench and corner before and after, and the time per step of each kind of run). The sign-off run of `.ci/run` on a fresh clone of d72d581 took 5020 s and 528.8 CPU-minutes, with all three faults caught; both stand in signoff/pending (ci-cpu-time) while they miss 60 minutes.
