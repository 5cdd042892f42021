* the rest of the column bank, a bench model: nine more columns' coarse-hold cells, whose CJ array
* (9 pF) joins RAMPF to RAMPC while their holds are closed, and whose switches kick RAMPC as they
* open on the same step as the column under test
.subckt bank RAMPC RAMPF HOLD VDD VSS
xh0 RAMPC VRB RAMPF HOLD VDD VSS coarse_hold
xh1 RAMPC VRB RAMPF HOLD VDD VSS coarse_hold
xh2 RAMPC VRB RAMPF HOLD VDD VSS coarse_hold
xh3 RAMPC VRB RAMPF HOLD VDD VSS coarse_hold
xh4 RAMPC VRB RAMPF HOLD VDD VSS coarse_hold
xh5 RAMPC VRB RAMPF HOLD VDD VSS coarse_hold
xh6 RAMPC VRB RAMPF HOLD VDD VSS coarse_hold
xh7 RAMPC VRB RAMPF HOLD VDD VSS coarse_hold
xh8 RAMPC VRB RAMPF HOLD VDD VSS coarse_hold

* the nine comparators' inputs on the held node, about 35 ff each
xcvr VRB VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

cw_rampc RAMPC VSS 0.5p $ wire
cw_rampf RAMPF VSS 1p $ wire
.ends bank
