fine gm lin
.include /work/main/build/tuning_ss/spec/tuning/ss/header.spice
.include /work/main/cells/fine_gm.spice
Vdd vdd 0 1.71
Vfs fs 0 0
Vvm vmid 0 0.855
Vvp vp vmid 0
Vout ifine 0 0.8
Xgm vp vmid ifine vdd 0 rentrack_fine_gm
.control
set num_threads=1
option temp=-40
dc vvp -0.15 0.15 0.025
print -i(vout) v(xgm.sb) v(xgm.sa)
.endc
.end
