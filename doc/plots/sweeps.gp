# Datasheet plots

# Take data, plots, stamp and source from doc/plots/plot.tcl
set terminal svg size 800,640 noenhanced font "sans,12" background "white"
set datafile separator comma
set datafile commentschars "#"
set datafile columnheaders
set grid
set key box opaque
set style line 1 lc rgb "#1f5fa8" lw 2 pt 7 ps 0.7
set style line 2 lc rgb "#c0392b" lw 2 pt 5 ps 0.7
set style line 3 lc rgb "#555555" lw 1.5 dt 2
set style line 4 lc rgb "#1f5fa8" lw 1.5 dt 2 pt 6 ps 0.9
set style line 5 lc rgb "#c0392b" lw 1.5 dt 2
heading = "\n".stamp."\n".source
limit = 0.46

# Draw VOUT and efficiency against load
set output plots."/load.svg"
set multiplot layout 2,1 title "VOUT and efficiency against load, extracted block at tt".heading font "sans,13"
set xrange [0:5]
set xlabel "load (uA)"
set ylabel "mean VOUT (V)"
set yrange [0.43:0.51]
set key top right
plot data."/load_100khz.csv" using "iload_ua":"vout_v" with linespoints ls 1 title "100 kHz", \
     data."/load_1000khz.csv" using "iload_ua":"vout_v" with linespoints ls 2 title "1 MHz", \
     limit with lines ls 3 title "0.46 V limit", \
     data."/load_limit.csv" using "iload_ua":(limit) with points pt 2 ps 1.5 lc rgb "black" title "load at 0.46 V"
set ylabel "efficiency (%)"
set yrange [0:100]
set key bottom right
plot data."/load_100khz.csv" using "iload_ua":"efficiency_pct" with linespoints ls 1 title "100 kHz", \
     data."/load_1000khz.csv" using "iload_ua":"efficiency_pct" with linespoints ls 2 title "1 MHz"
unset multiplot
unset output

# Draw the output resistance against clock
set output plots."/rout.svg"
set title "Output resistance at 200 nA against clock, extracted block at tt".heading font "sans,13"
set logscale xy
set xrange [20:2500]
set yrange [2:500]
set xtics ("25" 25, "50" 50, "100" 100, "200" 200, "500" 500, "1000" 1000, "2000" 2000)
set ytics ("2" 2, "5" 5, "10" 10, "20" 20, "50" 50, "100" 100, "200" 200, "500" 500)
set xlabel "clock (kHz)"
set ylabel "output resistance (kohm)"
set key top right
plot data."/frequency.csv" using "fclk_khz":"rout_half_kohm" with linespoints ls 1 title "simulated, (VBB/2 - VOUT) / Iload", \
     data."/frequency.csv" using "fclk_khz":"rout_noload_kohm" with linespoints ls 4 title "simulated, (VOUT at no load - VOUT) / Iload", \
     data."/frequency.csv" using "fclk_khz":"model_kohm" with linespoints ls 2 title "hand model, model/rout.tcl"
unset output
unset logscale
set xtics autofreq
set ytics autofreq

# Draw both start-up waveforms
set output plots."/startup.svg"
set title "Start-up from cold at 100 kHz and 200 nA, extracted block".heading font "sans,13"
set xrange [0:502]
set yrange [-0.2:1.6]
set xlabel "time (us)"
set ylabel "voltage (V)"
set key bottom right
plot data."/startup_ss_cold.csv" using "time_us":"vboost_v" with lines ls 4 title "VBOOST, ss_cold", \
     data."/startup_ff_hot.csv" using "time_us":"vboost_v" with lines ls 5 title "VBOOST, ff_hot", \
     data."/startup_ss_cold.csv" using "time_us":"vout_v" with lines ls 1 lw 1.5 title "VOUT, ss_cold", \
     data."/startup_ff_hot.csv" using "time_us":"vout_v" with lines ls 2 lw 1.5 title "VOUT, ff_hot"
unset output
