# stopped_output, attempt 3: one sink finger always on and three switched

Row: `stopped_output` of signoff/converter_2to1.toml, as in attempt 1.

What was tried: one of the four sink fingers with its drain on VSS, always on, and three on SINK, switched by the clock-loss detector.

Run: `signoff sim signoff/converter_2to1.toml stopped` and `signoff sim signoff/converter_2to1.toml loaded`, each with `--schematic --samples 0`, at fs_hot and ff_hot, on a copy of the schematic at commit 29074b0.

Figure: 1.0308 at fs_hot and 1.0248 at ff_hot, against 1.0566 and 1.0499 with all four switched in the same runs. The efficiency at fs_hot was 69.48 %, against 73.88 % with all four switched.

Why it misses: each always-on finger costs about 4 points of efficiency at fs_hot, while four of them (attempt 1) left the row at 1.0075. The row and `efficiency_extreme` cannot both be met with these sinks.
