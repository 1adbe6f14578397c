# Harmonics of the 200 mVpp, 100 kHz tone at tt after trim, from doc/plots/spectrum.tcl.
# Run by make plots: gnuplot -e "table='...'" doc/plots/spectrum.gp
set terminal pngcairo size 640,400 font ",10"
set output 'doc/plots/spectrum.png'
set xrange [0:1050]
set yrange [-120:5]
set grid
set xlabel 'frequency (kHz)'
set ylabel 'level (dBc)'
set title 'Output spectrum, 200 mVpp at 100 kHz, tt, extracted core (thd bench)'
plot table using 1:(-120):(0):($2 + 120) skip 1 with vectors nohead lw 3 notitle, \
     table using 1:2 skip 1 with points pt 7 notitle
