# gnuplot doc/plots/compression.gp, after make plots-model has swept the model at tt
set terminal pngcairo size 720,420 font "sans,10"
set output "doc/compression.png"
set termoption noenhanced
set xlabel "available input power (dBm)"
set ylabel "transducer gain (dB)"
set grid
set key bottom left
set yrange [-20:25]
set title "SPELT at 2.44 GHz and tt: Verilog-A model from benches/model.tcl, and the transistors in low gain"
plot "build/plots/model_compression.txt" using 1:2 with lines lw 2 title "model, high gain", \
     "build/plots/model_compression.txt" using 1:4 with lines lw 2 title "model, low gain", \
     "build/plots/transistors_compression_low.txt" using 1:2 with points pt 7 ps 1.2 title "transistors, low gain"
