# Stopped-clock testbench

When CLK stops, the converter must keep VOUT at or below VBB/2 in either clock level, and VBOOST and the flying-capacitor plates TOP and BOT must stay at or below 1.8 V when CLK restarts. The stopped-clock sink on VOUT (four switch_p fingers held off, two for each finger of S1) holds VOUT down against the leakage of S1. benches/converter_stopped.sp prints the figures of six rows of signoff/converter_2to1.toml, each judged at fs_hot and ff_hot with VBB at 1.1 V over 8 mismatch samples.

| Row | Figure | Limit |
|---|---|---|
| stopped_output | vout_stop_ratio | at most 1.0 |
| stopped_restart | vboost_restart_max_v | at most 1.8 V |
| stopped_supply | iin_stop_na | at most 150 nA |
| stopped_decay | vout_stop_rise_mv | at most 0 mV |
| stopped_plates | plate_restart_max_v | at most 1.8 V |
| stopped_held | vout_held_ratio | at most 1.0 |

## Sequence

The bench starts the unloaded converter cold with `uic`, runs it at `fclk` (100 kHz, a single parameter at the top of the deck) and then stops CLK twice.

| Step | CLK | Time at 100 kHz |
|---|---|---|
| VBB ramps from 0 to 1.1 V | low | 0 to 2 us |
| Start-up, 40 periods | running | 2 us to 402 us |
| First stop | held high | 402 us to 1407 us |
| Run, 20 periods | running | 1407 us to 1607 us |
| Second stop | held low | 1607 us to 2612 us |
| Run, 20 periods | running | 2612 us to 2812 us |
| Operating points | held high, then held low | after the transient |

Each stop holds CLK for 1 ms beyond the half period that follows its last edge, so 200 edges are missed. CLK is a behavioural source that takes a free-running pulse source and overrides it with two gate sources. Each gate switches a quarter period into a phase of the same level, so CLK has no glitch, and each restart edge falls where the free clock would have put it.

A stop of 1 ms is not the worst case, because VOUT is still falling when CLK restarts. After the transient, the bench therefore solves two operating points with CLK held at VBB and then at 0 V, which give the end state of a stop of any length. The DC values of VBB and of the free-running clock are set with `alter` (VBB to its final value, the clock to VBB and then to 0 V), and the gate sources stand at 0 V at DC, so CLK follows the free clock. op otherwise reads every source at time 0, where VBB is still 0 V. The alters come after the transient, so the cold start is unchanged.

Before the operating points, the bench turns off the transient fallback of op with `optran 1 1 1 0 10u 0`. When Newton iteration, gmin stepping and source stepping all fail, ngspice would otherwise return the state 10 us after a cold start, where VOUT is still near 0 V, and report it only in a note. With the fallback off, a held state that does not converge ends the run with an ngspice error and prints no held figure. In every run listed under Results, both operating points converged by Newton iteration alone, and no run log mentions gmin or source stepping.

## Figures

| Figure | Unit | Measured as |
|---|---|---|
| vout_before_v | V | mean VOUT over the last 5 periods before the first stop |
| vout_stop_max_v | V | highest VOUT in either stop, from the first missed edge to the restart edge |
| vout_stop_ratio | | vout_stop_max_v over VBB/2 |
| vout_stop_rise_mv | mV | VOUT an eighth of a period before the restart edge less VOUT at the first missed edge, the larger of the two stops |
| iin_stop_high_na, iin_stop_low_na | nA | mean VBB current over the second half of each stop, positive into the block |
| iin_stop_na | nA | the larger of the two stop currents |
| vboost_restart_max_v | V | highest VBOOST over 20 periods after either restart |
| top_restart_max_v, bot_restart_max_v | V | highest TOP and highest BOT over 20 periods after either restart |
| plate_restart_max_v | V | the larger of top_restart_max_v and bot_restart_max_v |
| vout_held_high_v, top_held_high_v, bot_held_high_v, vboost_held_high_v | V | VOUT, TOP, BOT and VBOOST at the operating point with CLK held at VBB |
| vout_held_low_v, top_held_low_v, bot_held_low_v, vboost_held_low_v | V | the same with CLK held at 0 V |
| vout_held_ratio | | the larger of the two held VOUT values over VBB/2 |

The half period after the last edge is ordinary operation, and the bench leaves it out of the stop window. Measured from the last edge, the figure would pick up that edge's ripple peak (0.5494 V, a ratio of 0.9988, at fs_hot and 0.5499 V, a ratio of 0.9999, at ff_hot on the schematic). The current is averaged over the second half of each stop, after the last edge's charge has settled.

The plate figures carry no block name, so the 3:2 converter's bench can print the same figures for its four plates.

## Running it

You run the bench from the project root after `make`:

    signoff sim signoff/converter_2to1.toml stopped --corner fs_hot,ff_hot --samples 0 --at vdd=1.1 --schematic
    signoff sim signoff/converter_2to1.toml stopped --corner fs_hot,ff_hot --samples 0 --at vdd=1.1
    signoff sim signoff/converter_2to1.toml stopped --corner fs_hot,ff_hot --samples 8 --at vdd=1.1

The transient uses a step and maximum step of an eightieth of a period (125 ns), which costs 8000 points in each stop. At a fortieth of a period, ngspice stepped over the end of the ramp at 7 of the 41 rising CLK edges before the first stop at fs_hot on the schematic, and VBOOST rang up to 1.68 V after them. At an eightieth, every edge in all four samples-0 runs has points inside its ramp. The figures moved by less than 0.1 % between the two steps, except VBOOST at ff_hot on the schematic, which fell from 1.631 V to 1.629 V. One run takes 33 s on the schematic at fs_hot and 36 s on the extracted block at ff_hot on one core (ngspice on the generated run.sp under `taskset -c 0`), and 37 s to 43 s through `signoff sim` while other runs share the machine. With `-j 2`, the 8-sample runs take 4.3 min on the schematic and 5.4 min after extraction.

## Results

The figures below come from the block at commit 6458670 with this bench, before its sinks were switched by the clock-loss detector. The block with switched sinks gives its stopped figures in the converter datasheet (doc/converter_2to1.rst, Stopping the clock), from its sign-off at commit 29074b0. The samples-0 runs were made one corner at a time, on the schematic and on the extracted layout, with these commands and the same with `--corner ff_hot`:

    signoff sim signoff/converter_2to1.toml stopped --corner fs_hot --at vdd=1.1 --samples 0 --schematic
    signoff sim signoff/converter_2to1.toml stopped --corner fs_hot --at vdd=1.1 --samples 0

| Figure | fs_hot, schematic | ff_hot, schematic | fs_hot, extracted | ff_hot, extracted |
|---|---|---|---|---|
| vout_before_v | 0.5461 | 0.5482 | 0.5464 | 0.5484 |
| vout_stop_max_v | 0.5473 | 0.5485 | 0.5513 | 0.5535 |
| vout_stop_ratio | 0.9952 | 0.9972 | 1.0025 | 1.0064 |
| vout_stop_rise_mv | -482.2 | -391.7 | -486.1 | -379.6 |
| iin_stop_high_na | 1.068 | 2.181 | 1.071 | 2.708 |
| iin_stop_low_na | 39.55 | 11.84 | 39.54 | 11.78 |
| iin_stop_na | 39.55 | 11.84 | 39.54 | 11.78 |
| vboost_restart_max_v | 1.620 | 1.677 | 1.567 | 1.583 |
| top_restart_max_v | 1.364 | 1.312 | 1.261 | 1.307 |
| bot_restart_max_v | 1.031 | 0.967 | 0.970 | 0.791 |
| plate_restart_max_v | 1.364 | 1.312 | 1.261 | 1.307 |
| vout_held_high_v | 1.20e-5 | 5.53e-4 | 1.20e-5 | 5.53e-4 |
| top_held_high_v | 1.1000 | 1.1000 | 1.1000 | 1.1000 |
| bot_held_high_v | 5.71e-6 | 2.75e-4 | 4.58e-6 | 2.70e-4 |
| vboost_held_high_v | 2.92e-6 | 8.82e-5 | 1.52e-6 | 7.89e-5 |
| vout_held_low_v | 1.20e-5 | 5.50e-4 | 1.20e-5 | 5.50e-4 |
| top_held_low_v | 1.1000 | 1.0988 | 1.0999 | 1.0988 |
| bot_held_low_v | 2.85e-12 | 1.39e-9 | 2.85e-12 | 1.39e-9 |
| vboost_held_low_v | 2.92e-6 | 8.77e-5 | 1.52e-6 | 7.85e-5 |
| vout_held_ratio | 2.18e-5 | 1.01e-3 | 2.18e-5 | 1.01e-3 |

The mismatch figures, on the extracted layout, come from this command:

    signoff sim signoff/converter_2to1.toml stopped --corner fs_hot,ff_hot --at vdd=1.1 --samples 8 -j 2

| Figure | fs_hot | ff_hot |
|---|---|---|
| vout_before_v | 0.5463 to 0.5468 | 0.5483 to 0.5486 |
| vout_stop_max_v | 0.5506 to 0.5530 | 0.5531 to 0.5541 |
| vout_stop_ratio | 1.0010 to 1.0054 | 1.0057 to 1.0075 |
| vout_stop_rise_mv | -495.7 to -453.9 | -420.8 to -294.4 |
| iin_stop_high_na | 0.993 to 1.294 | 2.196 to 3.483 |
| iin_stop_low_na | 37.47 to 42.42 | 11.24 to 12.74 |
| iin_stop_na | 37.47 to 42.42 | 11.24 to 12.74 |
| vboost_restart_max_v | 1.565 to 1.568 | 1.571 to 1.592 |
| top_restart_max_v | 1.254 to 1.269 | 1.288 to 1.307 |
| bot_restart_max_v | 0.937 to 1.004 | 0.697 to 0.836 |
| plate_restart_max_v | 1.254 to 1.269 | 1.288 to 1.307 |
| vout_held_high_v | 1.01e-5 to 1.44e-5 | 4.70e-4 to 6.57e-4 |
| top_held_high_v | 1.1000 | 1.1000 |
| bot_held_high_v | 4.19e-6 to 6.33e-6 | 2.38e-4 to 3.56e-4 |
| vboost_held_high_v | 1.10e-6 to 1.97e-6 | 5.81e-5 to 1.09e-4 |
| vout_held_low_v | 1.01e-5 to 1.44e-5 | 4.67e-4 to 6.53e-4 |
| top_held_low_v | 1.0999 to 1.1000 | 1.0985 to 1.0991 |
| bot_held_low_v | 2.71e-12 to 4.60e-12 | 1.33e-9 to 2.20e-9 |
| vboost_held_low_v | 1.02e-6 to 2.03e-6 | 5.19e-5 to 1.07e-4 |
| vout_held_ratio | 1.83e-5 to 2.61e-5 | 8.54e-4 to 1.19e-3 |

Every row but stopped_output is met over the mismatch samples. stopped_plates has its least margin in sample 4 at ff_hot (1.307 V against 1.8 V), and stopped_held in sample 3 at ff_hot (1.19e-3 against 1.0). The figures that the bench printed before the plate and held figures were added did not change. Their lines in the run logs of the samples-0 runs on the extracted layout match digit for digit at both corners, run with the same commands before and after the change.

You can read where each plate peaks from the `at=` times of the measure lines in the run log. In every sample, TOP peaks at the first rising CLK edge after the restart from the high stop (1412 us), 0.15 V to 0.21 V above VBB. BOT peaks within 10 ns of the rising edge that ends the low stop (2612 us), as S1 lifts TOP to VBB while CFLY holds little more than the VOUT that the stop has left.

In both held states at fs_hot and ff_hot, VBOOST has collapsed to under 0.11 mV, so S2 and S3 are off. TOP sits at VBB in either clock level and BOT near VSS, and VOUT is no more than 0.66 mV. With CLK low, S1 is off as well, and TOP still rises to VBB through its leakage. Of the four corners tried, the held VOUT is highest at sf_hot, which lies outside the rows' corners. `signoff sim signoff/converter_2to1.toml stopped --corner sf_hot --at vdd=1.1 --samples 0` gives a held VOUT of 29.6 mV with CLK high and a vout_held_ratio of 0.0538, against 0.0029 at tt with `--corner tt`. The same runs give plate_restart_max_v of 1.111 V at sf_hot and 1.107 V at tt, where VOUT falls by only 18.6 mV and 3.4 mV over a stop.

On the first layout as signed off, ``taskset -c 0,1 signoff run signoff/converter_2to1.toml`` at commit f764438 gives, over the 8 mismatch samples at each corner with VBB 1.1 V:

| Corner | vout_before_v | vout_stop_ratio | iin_stop_high_na | iin_stop_low_na | vboost_restart_max_v |
|---|---|---|---|---|---|
| fs_hot | 0.5461 to 0.5466 | 0.9974 to 1.0028 | 1.41 to 1.61 | 35.3 to 46.2 | 1.556 to 1.560 |
| ff_hot | 0.5483 to 0.5486 | 1.0038 to 1.0058 | 2.41 to 3.31 | 10.6 to 13.7 | 1.549 to 1.561 |

stopped_restart is met, and so are the two rows added at commit 88a45d8 (``signoff run signoff/converter_2to1.toml`` at that commit gives the same figures as above): stopped_supply, with 46.2 nA at worst against 150 nA, and stopped_decay, with VOUT falling by at least 325.6 mV over a stop. stopped_output misses in 14 of the 16 samples. VOUT still falls through both stops, and the highest VOUT of a stop is its first instant, where VOUT is at the running output's phase-2 level. That level lies about half of the no-load ripple above the running mean, which sits only 1.5 mV below VBB/2. In sample 2 at ff_hot, the worst, VOUT runs between 0.5423 V in phase 1 and 0.5541 V in phase 2, starts the low stop at 0.5532 V (1.0058 of VBB/2) and ends it at about 0.235 V (read once from the waveform of that run's deck with ``wrdata``). The block as signed off gives CFLY 66 units against 24 of COUT, which puts the phase-2 level further above the mean than the 48 and 48 units of the block that the figures below were taken on.

The figures below and the checks that follow were taken on the first tiled block (commit 557e16e: 48 CFLY and 48 COUT units, one S1 finger with two sink fingers, no VBOOST hold capacitor) with this bench at 100 kHz.

Samples 0, without mismatch:

| Corner | Netlist | vout_before_v | vout_stop_max_v | vout_stop_ratio | iin_stop_high_na | iin_stop_low_na | vboost_restart_max_v |
|---|---|---|---|---|---|---|---|
| fs_hot | schematic | 0.5457 | 0.5455 | 0.9919 | 1.458 | 20.06 | 1.636 |
| ff_hot | schematic | 0.5482 | 0.5486 | 0.9974 | 4.311 | 5.878 | 1.629 |
| fs_hot | extracted | 0.5456 | 0.5470 | 0.9946 | 1.498 | 19.97 | 1.587 |
| ff_hot | extracted | 0.5476 | 0.5498 | 0.9996 | 4.386 | 5.853 | 1.583 |

The 8 mismatch samples at each corner:

| Corner | Netlist | vout_stop_ratio | iin_stop_high_na | iin_stop_low_na | vboost_restart_max_v |
|---|---|---|---|---|---|
| fs_hot | schematic | 0.9913 to 0.9924 | 1.455 to 1.669 | 17.46 to 22.30 | 1.632 to 1.646 |
| ff_hot | schematic | 0.9968 to 0.9977 | 4.168 to 4.486 | 5.166 to 6.680 | 1.628 to 1.631 |
| fs_hot | extracted | 0.9940 to 0.9967 | 1.375 to 2.124 | 17.29 to 22.97 | 1.584 to 1.588 |
| ff_hot | extracted | 0.9994 to 1.0004 | 3.953 to 4.497 | 5.076 to 6.892 | 1.581 to 1.583 |

stopped_restart is met everywhere. VBOOST sags to about 1.28 V at fs_hot during a stop, dips to 0.87 V at the restart edge and is back at its running peak within four periods, without overshoot. The highest VBOOST after a restart is therefore its running ripple peak.

stopped_output is met on the schematic, but after extraction it misses at ff_hot in 2 of the 8 samples. Sample 2 reaches 1.00018 (VOUT 0.5501 V) and sample 3 reaches 1.00042 (VOUT 0.5502 V). In every run VOUT falls through both stops, because the sink draws more than S1 leaks. The highest VOUT is therefore at the first missed edge of a stop, which for both failing samples is that of the low stop (1612 us). The miss is the running output of the unloaded converter at VBB 1.1 V half a period after a falling edge, which sits just above VBB/2 at ff_hot after extraction. It is not caused by leakage during the stop. The design and the limits were left as they are, and the row stays in signoff/pending with these figures.

## Checks

### VOUT during a stop

The waveform of each samples-0 schematic run was written out once with `wrdata` from its generated run.sp and read by hand:

| Point | fs_hot VOUT (V) | ff_hot VOUT (V) |
|---|---|---|
| running, 400 us | 0.5471 | 0.5491 |
| first missed edge of the high stop, 407 us | 0.5404 | 0.5460 |
| end of the high stop | 0.0002 | 0.0736 |
| first missed edge of the low stop, 1612 us | 0.5455 | 0.5486 |
| end of the low stop | 0.0921 | 0.3159 |

VOUT falls from the start of each stop to its end. The highest value in either stop is 0.5455 V at fs_hot and 0.5486 V at ff_hot, which over 0.55 V gives the ratios of 0.9919 and 0.9974 that the bench prints.

### VBB current during a stop

studies/stopped_op.sp holds CLK, VOUT and VBOOST on the converter schematic and takes the operating point. VBOOST must be held because it falls to ground at DC once the booster stops. VOUT must be held because the held VBOOST would otherwise feed it through the booster pair. You run it with `studies/run.sh stopped_op.sp fs 85` and `studies/run.sh stopped_op.sp ff 85`. ngspice reports that dynamic gmin stepping failed, and each operating point then converges by its next method.

| CLK | VOUT (V) | fs, 85 C (nA) | ff, 85 C (nA) |
|---|---|---|---|
| high | 0 | 0.988 | 0.536 |
| high | 0.1 | 0.976 | 0.353 |
| high | 0.275 | 0.975 | 0.344 |
| high | 0.55 | 0.975 | 0.344 |
| low | 0 | 20.65 | 6.406 |
| low | 0.1 | 19.99 | 6.194 |
| low | 0.275 | 18.84 | 5.823 |
| low | 0.55 | 17.00 | 5.254 |

With CLK low the current is almost all S1's leakage. One pfet_01v8_lvt finger of 4.2 um by 1 um, off with 1.1 V across it, leaks 20.0 nA at fs 85 C and 6.2 nA at ff 85 C in a single operating point (that deck was not kept). VBOOST at 1.5 V in place of 1.3 V moves the ff figures by less than 0.5 %.

The bench's current also carries two displacement currents, which the waveform gives. In the high stop S1 holds TOP at VBB while the sink pulls VOUT and BOT down through S2, so VBB supplies the flying capacitor's charge (48 MIM units, 206 fF each at nominal capacitance and 180 fF at ff_hot's low capacitance). In both stops one booster plate driver holds its plate at VBB while VBOOST sags, which draws charge through 6 MIM units. Each term is the capacitance times the fall of BOT or VBOOST over the 500 us window. The DC column is the study's current, interpolated in VOUT and averaged along the bench's VOUT over the same window.

| Stop | Bench (nA) | DC study over the window's VOUT (nA) | Flying capacitor (nA) | Booster capacitor (nA) | Sum (nA) |
|---|---|---|---|---|---|
| fs_hot, high | 1.458 | 0.988 | 0.060 | 0.409 | 1.457 |
| fs_hot, low | 20.06 | 19.64 | 0 | 0.407 | 20.04 |
| ff_hot, high | 4.311 | 0.353 | 3.711 | 0.206 | 4.270 |
| ff_hot, low | 5.878 | 5.633 | 0 | 0.200 | 5.833 |

The sums agree with the bench within 1 %. No stop draws more than a few tens of nA, so there is no shoot-through with CLK held in either level.

## Sign-off

``taskset -c 0,1 signoff run signoff/converter_2to1.toml`` at commit f764438 runs the bench at both corners with 8 samples each, beside every other check. It ends SIGNOFF OPEN with stopped_output as the only open item, and stopped_restart passes.

The rows stopped_plates and stopped_held were judged by the `signoff sim` runs under Results, not yet by a whole `signoff run`. The plate figures follow 1 ms stops only. A longer stop ends in the held state, with TOP at VBB and BOT near VSS in either clock level, and the bench does not restart from it.

The stopped bench was run only at fs_hot and ff_hot and only at VBB 1.1 V, which are the rows' corners, apart from the single sf_hot and tt runs under Results. The DC study and the waveform reading of the Checks section were done on the schematic of the first tiled block at samples 0, not on the block as signed off or the mismatch samples.
