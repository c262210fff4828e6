* Two-device cell for the finger merge
.subckt pair vdd vss in out
+ plate
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 $ two fingers
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ one finger
xc plate out plate vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=3 $ three units
.ends pair
