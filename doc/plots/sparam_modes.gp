# gnuplot doc/plots/sparam_modes.gp, after make plots has run the sparam bench at each corner
set terminal pngcairo size 720,420 font "sans,10"
set output "doc/sparam_modes.png"
set termoption noenhanced
set xlabel "frequency (GHz)"
set ylabel "S21, S11 (dB)"
set grid
set key outside right
set arrow from 2.402, graph 0 to 2.402, graph 1 nohead dt 3
set arrow from 2.480, graph 0 to 2.480, graph 1 nohead dt 3
set title "SPELT in both gains, lna_core extracted, benches/sparam.sp at three corners"
plot for [corner in "tt ss_cold ff_hot"] "build/plots/sparam_".corner.".txt" \
       using ($1/1e9):2 with lines lw 2 title "S21 high ".corner, \
     for [corner in "tt ss_cold ff_hot"] "build/plots/sparam_low_".corner.".txt" \
       using ($1/1e9):2 with lines lw 2 title "S21 low ".corner, \
     for [corner in "tt ss_cold ff_hot"] "build/plots/sparam_".corner.".txt" \
       using ($1/1e9):4 with lines lw 1 dt 2 title "S11 high ".corner, \
     for [corner in "tt ss_cold ff_hot"] "build/plots/sparam_low_".corner.".txt" \
       using ($1/1e9):4 with lines lw 1 dt 2 title "S11 low ".corner
