set terminal pngcairo size 720,420 font "sans,10"
set output "doc/psrr.png"
set termoption noenhanced
set xlabel "frequency (Hz)"
set ylabel "rejection, VDD to VREG (dB)"
set logscale x
set format x "%.0s%c"
set xrange [1e3:1e9]
set yrange [0:90]
set grid
set key outside right

# LIMITS
set arrow from 4e4, 26 to 2.5e5, 26 nohead lw 3 lc "red"
set arrow from 4e6, 12 to 2.5e7, 12 nohead lw 3 lc "red"
set label "26 dB at 100 kHz" at 4e4, 20
set label "12 dB at 10 MHz" at 4e6, 6

set title "SPELT, lna_core extracted, benches/psrr.sp at three corners"
plot for [corner in "tt ss_cold ff_hot"] "build/plots/psrr_".corner.".txt" \
       using 1:2 with lines lw 2 title corner
