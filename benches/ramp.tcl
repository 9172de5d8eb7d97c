# Channel ramp at the typical corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib typical.tcl]
cd $root

# Simulate the ramp through signoff, which supplies the corner's models and the cells
puts "ramp: simulating the 16-step ramp at tt, 1.8 V, 27 C"
typical::report $root channel ramp {^channel: conversion .*$} 17 \
    {fit_error_lsb reversals swing_v swing_fit_v energy_pj} \
    "the channel converted all 17 conversions after its warm-up"
