# Response to a 100 mV input step at tt after trim, from the step bench's record.
# Run by make plots: gnuplot -e "table='...'" doc/plots/step.gp
set terminal pngcairo size 640,400 font ",10"
set output 'doc/plots/step.png'
set grid
set xlabel 'time (us)'
set ylabel 'vout (V)'
set title 'Step response, 0.85 V to 0.95 V, tt, extracted core (step bench)'
plot table using ($1 * 1e6):2 skip 1 with lines lw 2 notitle
