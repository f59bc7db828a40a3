.subckt cupit_ladder_caps D OUT VSS

* DC BLOCK
* Twenty-five equal units of 28 um a side, 39 pF in all, so the slow tail through 50 ohm stays near 2 ns.
* The generator draws at most 30 um a side, and 25 of these have the area of the sixteen 35 um units first sized.
* Top plates face OUT and bottom plates face D, so the port sees only the top plates.
Xblock00 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ unit of the array
Xblock01 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock02 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock03 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock04 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock05 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock06 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock07 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock08 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock09 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock10 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock11 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock12 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock13 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock14 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock15 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock16 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock17 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock18 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock19 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock20 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock21 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock22 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock23 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xblock24 OUT D sky130_fd_pr__cap_mim_m3_1 w=28 l=28

.ends
