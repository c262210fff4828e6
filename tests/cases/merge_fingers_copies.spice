* Two-device cell for the finger merge, bank unit written as m copies
.subckt pair vdd vss in out
+ plate
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 $ two fingers
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ one finger
xc plate out plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3 mult=3 ad=0.0651 as=0.0651 pd=0.73 ps=0.73 $ three units
.ends pair
