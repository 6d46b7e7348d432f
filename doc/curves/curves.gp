# datasheet curves from the runs of `make curves`; dir is the runs' folder
if (!exists("dir")) dir = "build/curves"
main = dir."/main/spec"
ramps = dir."/startup/spec"
corners = "tt slow fast skew fast_res_high"
colours = "#1f77b4 #2ca02c #d62728 #9467bd #ff7f0e"

set terminal pngcairo size 640,400 font "DejaVu Sans,10" noenhanced
set grid
set key bottom right
set style data lines

# trimmed output against temperature
set output "doc/curves/temperature.png"
set xlabel "temperature (C)"
set ylabel "OUT0, trimmed at 27 C and 1.8 V (nA)"
set key top left
plot for [i=1:5] main."/drift/".word(corners,i)."/drift.dat" using 1:($2*1e9) lw 2 lc rgb word(colours,i) title word(corners,i)

# output against output voltage
set output "doc/curves/compliance.png"
set xlabel "output voltage (V)"
set ylabel "OUT0 at code 16 (nA)"
set key bottom right
plot for [i=1:5] main."/compliance/".word(corners,i)."/compliance.dat" using 2:($1 >= 250e-6 ? $4*1e9 : 1/0) lw 2 lc rgb word(colours,i) title word(corners,i)

# output against trim code
set output "doc/curves/codes.png"
set xlabel "trim code"
set ylabel "OUT0 at 27 C and 1.8 V (nA)"
set key top left
set xrange [0:31]
plot for [i=1:5] main."/codes/".word(corners,i)."/codes.dat" using 1:($2*1e9) with linespoints pt 7 ps 0.5 lw 1.5 lc rgb word(colours,i) title word(corners,i)
unset xrange

# start-up at both ramps
set terminal pngcairo size 900,360 font "DejaVu Sans,10" noenhanced
set output "doc/curves/startup.png"
set multiplot layout 1,2
set ylabel "OUT0 (nA)"
set key bottom right
set yrange [0:200]
set xlabel "time (us), 10 us supply ramp"
plot for [i=1:5] ramps."/startup/".word(corners,i)."_ramp_10u/startup.dat" using ($1*1e6):($4*1e9) lw 1.5 lc rgb word(colours,i) title word(corners,i)
set xlabel "time (ms), 1 ms supply ramp"
plot for [i=1:5] ramps."/startup/".word(corners,i)."_ramp_1m/startup.dat" using ($1*1e3):($4*1e9) lw 1.5 lc rgb word(colours,i) title word(corners,i)
unset multiplot
unset yrange

# supply rejection
set terminal pngcairo size 640,400 font "DejaVu Sans,10" noenhanced
set output "doc/curves/psrr.png"
set logscale xy
set format x "1e%L"
set xlabel "frequency (Hz)"
set ylabel "OUT0 change per volt on VDD (%/V)"
set key top left
set arrow from 1e6, graph 0 to 1e6, graph 1 nohead dt 2
plot for [i=1:5] main."/psrr/".word(corners,i)."/psrr.dat" using 1:2 lw 2 lc rgb word(colours,i) title word(corners,i)

# other outputs while OUT0 is held at a rail
unset logscale
unset arrow
set format x "%g"
set output "doc/curves/rail.png"
set xlabel "time (us)"
set ylabel "OUT1 (nA)"
set key bottom right
set xrange [200:850]
set arrow from 250, graph 0 to 250, graph 1 nohead dt 2
set arrow from 301, graph 0 to 301, graph 1 nohead dt 2
set arrow from 550, graph 0 to 550, graph 1 nohead dt 2
set arrow from 601, graph 0 to 601, graph 1 nohead dt 2
plot for [i=1:5] main."/rail/".word(corners,i)."/rail.dat" using ($1*1e6):($2*1e9) lw 1.5 lc rgb word(colours,i) title word(corners,i)
