# Frequency response at codes 0, 16 and 31 and at the trimmed code, from the trim bench's
# sweep tables. Run by make plots: gnuplot -e "dir='...'; trimmed=N" doc/plots/response.gp
set terminal pngcairo size 640,400 font ",10"
set output 'doc/plots/response.png'
set logscale x
set xrange [1e4:1e7]
set yrange [-40:3]
set grid
set xlabel 'frequency (Hz)'
set ylabel 'gain (dB)'
set title 'Filter response at tt, extracted core (trim bench)'
set key bottom left
plot dir.'/sweep0.txt' using 1:2 skip 1 with lines title 'code 0', \
     dir.'/sweep16.txt' using 1:2 skip 1 with lines title 'code 16', \
     dir.'/sweep31.txt' using 1:2 skip 1 with lines title 'code 31', \
     dir.'/sweep'.trimmed.'.txt' using 1:2 skip 1 with lines lw 2 title sprintf('code %d (trimmed)', trimmed), \
     -3.01 with lines dt 2 lc rgb 'gray' notitle
