* Static follower bias

* 3.64 uA is 2% above the least bias, 3.56 uA, that the ssf_search bench
* found at ss_cold on the schematic.
.param ssf_bias=3.64u
