# Step response and noise density of the TIA by two methods, at the three corners

# Call with dir, the spec folder of a signoff run of signoff/tia.toml, trnoise, the trnoise folder of
# that run, and step and noise, the PNGs
set terminal pngcairo size 900,420 font ",11"
set grid
corners = "typical worst best"

set output step
set title "Step response to 2 uA of photocurrent, v(OUTP) - v(OUTN)"
set xlabel "Time from the step (ps)"
set ylabel "Differential output (mV)"
set xrange [-50:600]
set key bottom right
plot for [corner in corners] dir."/step/".corner."/step.dat" using ($1 * 1e12 - 100):($2 * 1e3) with lines linewidth 2 title corner

set output noise
set title "Input-referred noise density, photodiode dark (dashed: trnoise record, 10 bands a decade)"
set xlabel "Frequency (Hz)"
set ylabel "Noise density (pA/sqrt(Hz))"
set logscale x
set format x "10^{%T}"
set xrange [5e5:2e9]
set autoscale y
set key top left
plot for [k = 1:3] trnoise."/".word(corners, k)."/spectra.dat" using 1:3 with lines linewidth 2 linecolor k title word(corners, k), \
     for [k = 1:3] trnoise."/".word(corners, k)."/spectra.dat" using 1:2 with lines linewidth 1 dashtype 2 linecolor k notitle
