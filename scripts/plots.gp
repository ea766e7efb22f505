# gnuplot -e "run='build/signoff/skarn/spec'" scripts/plots.gp
# plots of the datasheet from the sign-off run's records; `make plots` writes doc/img

set terminal pngcairo size 720,420 font ",10"
set grid

set output "doc/img/transimpedance.png"
set title "skarn-sense transimpedance (ac bench, extracted core)"
set logscale x
set xlabel "frequency (Hz)"
set ylabel "|Vod / Iin| (dB Ohm)"
set yrange [30:72]
plot run."/ac/slow/ac_zt.txt" using 1:2 with lines lw 2 title "slow", \
     run."/ac/tt/ac_zt.txt" using 1:2 with lines lw 2 title "tt", \
     run."/ac/fast/ac_zt.txt" using 1:2 with lines lw 2 title "fast"

unset logscale x

set output "doc/img/wake.png"
set title "wake at +-400 uA, en high from 0.5 us to 2.8 us (wake bench, extracted core)"
set xlabel "time (us)"
set ylabel "Vod (V)"
set yrange [-1.4:1.4]
set key left top
set arrow 1 from 0.5,-1 to 0.5,1 nohead dt 2
set arrow 2 from 2.8,-1 to 2.8,1 nohead dt 2
plot for [corner in "slow tt fast"] run."/wake/".corner."_iwake_200u/wake_vod.txt" using ($1*1e6):2 with lines lw 2 title corner." +400 uA", \
     for [corner in "slow tt fast"] run."/wake/".corner."_iwake_-200u/wake_vod.txt" using ($1*1e6):2 with lines lw 2 dt 3 title corner." -400 uA"
unset arrow 1
unset arrow 2
set key default

set output "doc/img/noise.png"
set title "skarn-sense differential output noise density (noise bench, extracted core)"
set logscale xy
set xlabel "frequency (Hz)"
set ylabel "output noise (nV/sqrt(Hz))"
set yrange [*:*]
set xrange [1e3:2e7]
set format x "10^{%T}"
plot for [corner in "slow tt fast"] run."/noise/".corner."/noise_out.txt" using 1:($2*1e9) with lines lw 2 title corner
unset logscale
set xrange [*:*]
set format x "% h"

set output "doc/img/step.png"
set title "full-scale step, 400 uA, 2 ns edges: extracted core and model (model bench)"
set xlabel "time (ns)"
set ylabel "Vod (V)"
set yrange [-1.1:0.1]
set xrange [0:250]
plot for [corner in "slow tt fast"] run."/model/".corner."/transistor_step.txt" using ($1*1e9):2 with lines lw 2 title corner." transistors", \
     for [corner in "slow tt fast"] run."/model/".corner."/model_step.txt" using ($1*1e9):2 with lines lw 2 dt 2 title corner." model"
