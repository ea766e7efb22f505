# gnuplot -e "run='build/signoff/skarn/spec'" scripts/plots.gp
# plots of the datasheet from the sign-off run's records; `make plots` writes doc/img

set terminal pngcairo size 720,420 font ",10"
set grid

set output "doc/img/transimpedance.png"
set title "skarn-sense transimpedance, skarn_afe schematic (ac bench)"
set logscale x
set xlabel "frequency (Hz)"
set ylabel "|Vod / Iin| (dB Ohm)"
set yrange [30:72]
plot run."/ac/slow/ac_zt.txt" using 1:2 with lines lw 2 title "slow", \
     run."/ac/tt/ac_zt.txt" using 1:2 with lines lw 2 title "tt", \
     run."/ac/fast/ac_zt.txt" using 1:2 with lines lw 2 title "fast"

set output "doc/img/channel_tt.png"
set title "skarn-sense channel at typical: wake at 200 uA, steps to +-400 uA, off (channel bench)"
unset logscale x
set xlabel "time (us)"
set ylabel "Vod (V)"
set yrange [-1:1]
set arrow 1 from 0.5,-1 to 0.5,1 nohead dt 2
plot run."/channel/tt/channel_vod.txt" using ($1*1e6):2 with lines lw 2 title "Voutp - Voutn"
