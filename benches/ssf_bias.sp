* Static follower bias

* 4.39 uA is 2% above the least bias, 4.30 uA, that the ssf_search bench
* found at ss_cold with every product cell drawn and extracted.
.param ssf_bias=4.39u
