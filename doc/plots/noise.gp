set terminal pngcairo size 720,420 font "sans,10"
set output "doc/noise.png"
set termoption noenhanced
set xlabel "frequency (GHz)"
set ylabel "NF (dB)"
set xrange [2.400:2.482]
set yrange [2:5]
set grid
set key outside right

# LIMIT
set arrow from graph 0, first 4.5 to graph 1, first 4.5 nohead lw 2 lc "red"
set label "limit 4.5 dB" at 2.404, 4.6

set title "SPELT, lna_core extracted, benches/noise.sp at three corners"
plot for [corner in "tt ss_cold ff_hot"] "build/plots/noise_".corner.".txt" \
       using ($1/1e9):2 with linespoints lw 2 title corner
