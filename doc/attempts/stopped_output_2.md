# stopped_output, attempt 2: four sink fingers switched by the clock-loss detector

Row: `stopped_output` of signoff/converter_2to1.toml, as in attempt 1.

What was tried: the block as built. The four sink fingers have their drains on SINK, which the clock-loss detector ties to VSS only once the clock has stopped, so that they draw nothing while the clock runs.

Run: `taskset -c 0,1 signoff run signoff/converter_2to1.toml` at commit 29074b0, on the extracted block.

Figure: 1.1052 at worst (fs_hot sample 5) and 1.0601 at best. The efficiency at fs_hot rose to 55.16 %.

Why it misses: in a stop with CLK low, S1 lifts VOUT from the phase-2 level until the detector fires, 27 us later at fs_hot, and the sinks then pull it down. No sink that waits for the clock to stop lowers the stop's first instant.
