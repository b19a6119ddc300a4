set terminal pngcairo size 720,420 font "sans,10"
set output "doc/detector.png"
set termoption noenhanced
set xlabel "input power, available (dBm)"
set ylabel "ATEST, TEST high minus TEST low (mV)"
set xrange [-33:-21]
set xtics 2
set grid
set key outside right
set title "SPELT, every cell extracted, benches/detector.sp and replica.sp at three corners"
plot for [corner in "tt ss_cold ff_hot"] "build/plots/detector_".corner.".txt" \
       using 1:3 with linespoints lw 2 title corner
