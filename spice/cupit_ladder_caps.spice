.subckt cupit_ladder_caps D OUT VSS

* DC BLOCK
* Sixteen equal units of about 2.5 pF, 40 pF in all, so the slow tail through 50 ohm stays near 2 ns
Xblock00 D OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ unit of the array
Xblock01 D OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xblock02 D OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xblock03 D OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xblock04 D OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xblock05 D OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xblock06 D OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xblock07 D OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xblock08 D OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xblock09 D OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xblock10 D OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xblock11 D OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xblock12 D OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xblock13 D OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xblock14 D OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xblock15 D OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* PLATE PARASITICS
* Bottom plates face D, so the port sees only the top plates
Cbottom D VSS 60f $ metal 3 over field, 20000 um2

.ends
