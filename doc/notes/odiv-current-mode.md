# odiv and obuf: current-mode divider, conversion and glitch-free select

## Design

odiv is clocked by both outputs of the VDDO vcobuf. Its divide-by-2 is a current-mode master-slave latch pair, and the path after the converter is CMOS on VDDO. obuf is a DC-coupled taper into the 150 fF ADC switch.

| stage | circuit | nodes |
|---|---|---|
| clock input | `ckp`, `ckn` through 74 fF MIM to the switch gates, biased at `vbi` (1 um diode, about 20 uA) through 10 kohm rppd | `kp`, `kn` |
| divide by 2 | resistor-loaded latch pair with the clock NMOS as switched tails to vss. One master load is 5 % long, so the pair leaves its balanced state at power-up | `m`, `s` |
| buffer | NMOS pair on `s`, `sb`, 0.35 mA tail mirror, rppd loads, so the slave drives one pair only | `ea`, `eb` |
| converter | `ea`, `eb` through 150 fF MIM onto `vbc` (a second, lower diode bias), NMOS pair with sources at vss, rppd loads and weak (0.6 um) cross-coupled PMOS pull-ups | `cap`, `can` |
| merge | an inverter on each converter output, cross-coupled by a weaker pair | `hp` (A), `hn` |
| divide by 4 | resistor-loaded latch pair clocked by `ea`, `eb`, then a converter and merge of the same kind | `bp` (B), `bn` |
| select | AOI on the true side, OAI on the complement side, merged by a weak cross-coupled pair. The select devices sit at the rails, the data devices at the output | `o`, `of` |
| obuf | NMOS clamp on `in` gated by `stopped`, then four inverters of 3/7, 6/14, 14/32 and 28/64 um | `out` |

Each select is retimed in the domain of its own divider output. `sela` and its complement come from flops clocked by an inverter pair on `hp` and `hn` (`ka`, `kb`), so they capture at A falling, `selb` and its complement from flops clocked by `bn` rising (B falling), each behind a first synchronising flop. A select therefore changes only while its own mux input is low. A request is raised only while the other select is off (`ra = NOR(mode, !en, selb)`, `rb = NOR(!mode, !en, sela)`), so the mux output is low whenever a select changes, and a change can lengthen a low phase but never shorten a pulse. A disable turns both selects off in their own domains, and `stopped = NOR(sela, selb, en)` rises only once both are off, so obuf clamps a node that odiv already holds low. A rising `en` clears `stopped` at once, two retiming cycles ahead of the first pulse. mode and en (1.2 V logic) drive VDDO inverter gates directly.

The plan retimed both selects on a window where both stages are low. That form needs the divide-by-4 edge within half an output period of the divide-by-2 edge, which the CMOS divide-by-4 attempts below could not give, so each select is retimed on its own output instead.

## Status

This netlist has been replaced. blocks/odiv.sp and blocks/obuf.sp now hold the design in the note on the conversion to CMOS (odiv-converter.md), and the figures below are those of the earlier netlist.

At tt and ff the duty cycle is inside 47 to 53 %; fs is at 42 to 46 % and ss and sf give no output. The mode bench fails at every corner run: at tt the output stops after the first change to divide-by-4, and at ff pulses of 140 ps appear at the start of the cases and six of the ten disables leave the output running. The runs with the kit's mismatch sections are in the table below. Power is over its allocation (odiv 2.8 mW at tt against 1.2 mW). The delay of the CMOS part was not measured reliably; six loaded CMOS stages at 64 ps (tt) and 80 ps (ss) each put it well over the 300 ps of the supply jitter budget. obuf alone, driven by a square wave at ss, takes 225 ps. A redesign with the divide-by-4, select and stop in current mode ahead of one converter is recorded in the note on the current-mode select. Its divider core works at tt, but none of its converters reaches full swing at ss, so it has not replaced this netlist.

## Failures met

### Tail current sources

Cause: a tail source under the clock pair and the data pair left 34 mV across the source at tt, so each latch drew 74 uA instead of 200 uA and the divide-by-2 swung 0.03 V. Fix: clock NMOS as switched tails to vss, clock gates AC-coupled and biased from a diode.

### Conversion of a small swing

Cause: the slave output swung 0.26 V once it drove the converter and the divide-by-4 clock. Two mirror-loaded stages gave 0.35 to 0.93 V with slow rising edges, and a pair with only cross-coupled PMOS loads latched (0.01 to 0.51 V at tt). With the converter gates on the clock bias the off side leaked, and the high level stayed at 0.72 V. Fix: a buffer between slave and converter, rppd loads on the converter, and a separate lower bias `vbc` for its gates. At ss the converter still swings only 0.29 to 0.74 V, and `hp` never falls below 0.5 V.

### CMOS divide-by-4 and window-clocked selects

Cause: with the select flops clocked on a window `NOR(A, B)`, the divide-by-4 output must change within half an output period of the divide-by-2 edge. A TSPC stage clocked by the merged /2 output changed 100 to 190 ps late at tt. A static toggle flop on the same clock stalled at mid-rail, because its slow complementary clocks let master and slave pass at once. Fix: a current-mode divide-by-4 with its own converter, and selects retimed per domain, which accept any phase of B.

### Flop outputs

Cause: the complement select was taken from a slave latch node that also fed the next flop's master, so it sagged to 0.5 V and the OAI mixed A and B. Fix: an inverter feeds that flop, and each select and its complement come from flops of their own.

### Select flops on a weak clock

Cause: the A-domain flops were clocked straight from `hp` and `hn`, which carry the mux and merge loads and swing only 0.12 to 0.93 V with slow edges at tt. Their small transmission gates never overcame the keepers, so in the mode bench `sela` stayed high through every mode change and disable. Fix: a separate 1.5/3 um inverter pair makes the flop clocks, and the selecting flops have 1/1.6 um gates. In a scratch run at tt (build/outpath/dev/md4) a mode change then turns `sela` off within about 0.8 ns and `selb` on 1.1 ns later. The extra load on `hp` and `hn` moved the tt duty to 55 to 59 %, which the converter pull-ups (1 um to 0.6 um) brought back.

### Start-up dead lock

Cause: both selects can be high after power-up. A is enabled only once `selb` has cleared, so when the divide-by-4 converter did not run (too weak, or latched by a merge pair as strong as its drivers) the output never started. Fix: the divide-by-4 converter was made as strong as the divide-by-2 one and its merge pair kept weak. At tt the selects still settle about 5.7 ns after en rises at 1.5 ns, so the duty bench measures from 8 ns. In the ss run that was examined (build/outpath/dev/cx1_ss) the dead lock remains: the divide-by-4 path does not run and `selb` stays high.

### Duty drift and offset

Cause: with 21 kohm against 150 fF the converter coupling had not settled, and the duty at tt drifted from 69 % to 28 % over 12 cycles. Once settled, a resistor-loaded converter rises more slowly than it falls, and at ff the output sat at 40 to 42 %. Fix: 10 kohm coupling bias, mux PMOS widened from 6 um to 10 um, a stronger merge after the converter (ff 45.9 to 47.6 %), and weak cross-coupled PMOS pull-ups on the converter outputs. The pull-ups set the balance: with the flop clocks on `hp` and `hn`, 1 um gave 50.4 to 52.6 % at tt and 2 um gave 62 to 65 %.

### Output path speed and mismatch (open)

Cause: at 1.0 V a loaded CMOS stage at fanout 3 takes 64 ps at tt and 80 ps at ss, against a 163 ps half period, and the stacked mux is the slowest stage. With mismatch at tt (seed 1, examined on the netlist before the flop clock change) `hp` no longer falls below 0.2 V, the mux output stays between 0.57 and 1.05 V, and obuf holds its output high. Widening the buffer, the divide-by-4 switches or the merge did not bring ss or sf back (runs cx3 to cx5 in build/outpath/dev). A next step is a current-mode select ahead of a single converter with a larger input swing, so that the CMOS part is the merge and the taper only.

## Results

Schematic. Nominal runs: `python3 sim/runbench.py BENCH --corner C --folder build/outpath/runs/NAME`, netlist as committed. Mismatch runs use their own header (cornerMOSlv.lib mos_tt_mismatch, cornerRES.lib res_typ_mismatch, cornerCAP.lib cap_typ_mismatch and `.option seed=N`) in front of the same cells and deck. The mode-bench figures at tt and ff were read from the ngspice log, because those runs stopped at the last restart check (the run ended 0.7 ns after the last enable; the deck now runs 2 ns longer).

| bench | corner | figures | run folder | wall |
|---|---|---|---|---|
| duty.sp | tt | duty 48.4 to 52.2 %; out rise 43.6 ps; vcobuf 1.05, odiv 2.85, obuf 1.64 mW | final_duty_tt | 48 s |
| duty.sp | ff | duty 47.8 to 49.5 %; out rise 32.9 ps; vcobuf 1.28, odiv 3.59, obuf 1.86 mW | final_duty_ff | 43 s |
| duty.sp | fs | duty 42.1 to 46.2 %; out rise 46.7 ps; vcobuf 1.10, odiv 2.98, obuf 1.61 mW | final_duty_fs | 46 s |
| duty.sp | ss | error, no output edge after 8 ns | final_duty_ss | 49 s |
| duty.sp | sf | error, fewer than 13 output edges after 8 ns | final_duty_sf | 47 s |
| duty.sp, mismatch seed 1 | tt | error, no output edge after 8 ns | mm_duty_tt_s1 | 47 s |
| duty.sp, mismatch seeds 2 and 3 | tt | error, no output edge after 8 ns | mm_duty_tt_s2, mm_duty_tt_s3 | 49, 52 s |
| odiv_mode.sp | tt | 56 output crossings, the output stops 1.1 ns after the first change to divide-by-4 (last pulse 99.5 ps); out low at every disable but stopped low too | final_mode_tt | 311 s |
| odiv_mode.sp | ff | 191 output crossings; shortest pulse 139.6 ps, within 0.2 ns of the start of a case; at the end of the disable out was 1.09 V in five cases and 0.38 V in one, and stopped fell short of VDDO in seven | final_mode_ff | 315 s |
| odiv_mode.sp | ss | error, no output crossing after 7 ns | final_mode_ss | 278 s |
| inverter chain at fanout 3 (scratch) | tt, ss | 64, 80 ps a stage | build/outpath/dev/cal | |

Earlier states of the block, all duty.sp runs (folders under build/outpath/dev): flop clocks on `hp` and `hn` with 1 um converter pull-ups gave 50.4 to 52.6 % at tt, 48.7 to 50.6 % at ff and 47.5 to 49.3 % at fs (cx1_tt, cx1_ff, cx1_fs), but no select change in the mode bench; without pull-ups the tt run gave no output and ff gave 45.9 to 47.6 % (those run folders were reused by the final runs); with 2 um pull-ups tt gave 62.4 to 64.7 % (cx2_tt).
