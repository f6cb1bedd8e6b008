* iglrefcal feedback divider

.subckt iglrefcal_divider OUT FB VSS

* top leg, 11 units
xrtop1 OUT TOP1 VSS sky130_fd_pr__res_high_po w=1.41 l=169 $ 120 squares, about 39 kOhm a unit and 1 uA through the string at 0.9 V
xrtop2 TOP1 TOP2 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrtop3 TOP2 TOP3 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrtop4 TOP3 TOP4 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrtop5 TOP4 TOP5 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrtop6 TOP5 TOP6 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrtop7 TOP6 TOP7 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrtop8 TOP7 TOP8 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrtop9 TOP8 TOP9 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrtop10 TOP9 TOP10 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrtop11 TOP10 FB VSS sky130_fd_pr__res_high_po w=1.41 l=169

* bottom leg, 12 units
xrbottom1 FB BOTTOM1 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrbottom2 BOTTOM1 BOTTOM2 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrbottom3 BOTTOM2 BOTTOM3 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrbottom4 BOTTOM3 BOTTOM4 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrbottom5 BOTTOM4 BOTTOM5 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrbottom6 BOTTOM5 BOTTOM6 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrbottom7 BOTTOM6 BOTTOM7 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrbottom8 BOTTOM7 BOTTOM8 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrbottom9 BOTTOM8 BOTTOM9 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrbottom10 BOTTOM9 BOTTOM10 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrbottom11 BOTTOM10 BOTTOM11 VSS sky130_fd_pr__res_high_po w=1.41 l=169
xrbottom12 BOTTOM11 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=169

* end dummies
xrdummy1 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=169 $ same unit as the string
xrdummy2 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=169 $ same unit as the string

* feed-forward capacitor
xcff OUT FB sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.97 pF cancels the pole of FB, 224 kOhm against the pair gate

* wire loads
cw_out OUT VSS 5f
cw_fb FB VSS 10f
cw_top1 TOP1 VSS 1f
cw_top2 TOP2 VSS 1f
cw_top3 TOP3 VSS 1f
cw_top4 TOP4 VSS 1f
cw_top5 TOP5 VSS 1f
cw_top6 TOP6 VSS 1f
cw_top7 TOP7 VSS 1f
cw_top8 TOP8 VSS 1f
cw_top9 TOP9 VSS 1f
cw_top10 TOP10 VSS 1f
cw_bottom1 BOTTOM1 VSS 1f
cw_bottom2 BOTTOM2 VSS 1f
cw_bottom3 BOTTOM3 VSS 1f
cw_bottom4 BOTTOM4 VSS 1f
cw_bottom5 BOTTOM5 VSS 1f
cw_bottom6 BOTTOM6 VSS 1f
cw_bottom7 BOTTOM7 VSS 1f
cw_bottom8 BOTTOM8 VSS 1f
cw_bottom9 BOTTOM9 VSS 1f
cw_bottom10 BOTTOM10 VSS 1f
cw_bottom11 BOTTOM11 VSS 1f

.ends iglrefcal_divider
