* controller input load on cmp_out
* The routed sar_ctrl puts 5.0 fF on cmp_out at both library corners, its input buffer's pin and
* its routed wire (the flow bench's sar_ctrl_cmp_out_load reports). About 150 um of Metal3 at
* 0.183 fF/um (the Metal3 figure of the kit's OpenROAD RC data) joins the blocks.
ccmp_load cmp_out 0 32.5f
