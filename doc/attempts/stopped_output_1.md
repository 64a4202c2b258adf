# stopped_output, attempt 1: four sink fingers always on VOUT

Row: `stopped_output` of signoff/converter_2to1.toml, the highest VOUT while CLK is held in either level for 1 ms, over VBB/2, at most 1.0, at fs_hot and ff_hot with VBB 1.1 V over 8 mismatch samples.

What was tried: four switch_p sink fingers, gate, source and n-well on VOUT and drain on VSS, two for each finger of S1, drawing from VOUT at all times, so that the sinks out-draw S1's leakage from the first instant of a stop.

Run: `taskset -c 0,1 signoff run signoff/converter_2to1.toml` at commit 6644d48, on the extracted block.

Figure: 1.0075 at worst (ff_hot sample 4 of 8). The efficiency at fs_hot was 47.25 %.

Why it misses: the highest VOUT of a stop comes at its first missed edge, where VOUT is still at the running output's phase-2 level, above the running mean by part of the no-load ripple. The sinks lower that level only by loading the running output, which costs efficiency at fs_hot.
