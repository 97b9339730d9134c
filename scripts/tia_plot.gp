# Transimpedance and noise density of the TIA at the three corners

# Call with dir, the spec folder of a signoff run of signoff/tia.toml, and out, the PNG
set terminal pngcairo size 900,760 font ",11"
set output out
set multiplot layout 2,1
set logscale x
set format x "10^{%T}"
set grid
set key bottom left
corners = "typical worst best"

set title "Transimpedance, v(OUTP) - v(OUTN) over the photocurrent"
set xlabel "Frequency (Hz)"
set ylabel "Transimpedance (dBOhm)"
set xrange [1e6:1e11]
set yrange [40:75]
plot for [corner in corners] dir."/ac/".corner."/zt.dat" using 1:2 with lines linewidth 2 title corner

set title "Input-referred noise density, photodiode dark (dashed: output noise over the 1 MHz transimpedance)"
set ylabel "Noise density (pA/sqrt(Hz))"
set xrange [1e4:2e9]
set autoscale y
set key top left
plot for [k = 1:3] dir."/noise/".word(corners, k)."/noise.dat" using 1:($2 * 1e12) with lines linewidth 2 linecolor k title word(corners, k), \
     for [k = 1:3] dir."/noise/".word(corners, k)."/noise.dat" using 3:($4 * 1e12) with lines linewidth 1 dashtype 2 linecolor k notitle
unset multiplot
