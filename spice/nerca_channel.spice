* NERCA column channel

* VDDPIX feeds the pixel follower's drain apart from VDD, so benches can
* measure the follower's own energy. COL is brought out for the static
* follower's bench sink and for probing.
.subckt nerca_channel VDD VDDPIX VSS VPIX VREFP VREFN VCM PD COL
+ col_rst sel pix_rst samp_p samp_n bot_p bot_n
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp_clk cmp_out

* gate drivers
* The code lines need no driver, since each reaches one decode of a few fF.
xdrivers col_rst sel pix_rst samp_p samp_n bot_p bot_n cmp_clk
+ col_rst_g sel_g rst_gb samp_p_gb samp_n_gb bot_p_g bot_late_p_g bot_n_g bot_late_n_g cmp_clk_g
+ VDD VSS nerca_drivers

* pixel and column
xpixel VDDPIX VPIX PD COL rst_gb sel_g VSS nerca_pixel
xline COL VSS nerca_colline
xswitches COL topp topn VCM col_rst_g samp_p_gb samp_n_gb VDD VSS nerca_switches

* signal array, held with 8 units on VREFP for the dark pedestal
xcdacp topp COL VREFP VREFN bot_p_g bot_late_p_g
+ VDD VSS nerca_hold

* reset array, searched
xcdacn topn COL VREFP VREFN bot_n_g bot_late_n_g
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 VDD VSS nerca_cdac

* comparator
xcomp topp topn cmp_clk_g cmp_out VDD VSS nerca_comp
.ends nerca_channel
