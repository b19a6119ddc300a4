# gnuplot doc/plots/compression.gp, after make plots-model has swept the model at tt
set terminal pngcairo size 720,420 font "sans,10"
set output "doc/compression.png"
set termoption noenhanced
set xlabel "available input power (dBm)"
set ylabel "transducer gain (dB)"
set y2label "output power (dBm)"
set y2tics
set ytics nomirror
set grid
set key bottom left
set title "SPELT Verilog-A model at 2.44 GHz, parameters from benches/model.tcl at tt (lna_core extracted)"
plot "build/plots/model_compression.txt" using 1:2 with lines lw 2 title "gain", \
     "build/plots/model_compression.txt" using 1:3 axes x1y2 with lines lw 2 dt 2 title "output power"
