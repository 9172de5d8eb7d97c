# Motion sequence at the typical corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib typical.tcl]
cd $root

# Simulate the motion bench through signoff, at the typical corner alone
puts "motion: simulating the motion sequence at tt, 1.8 V, 27 C, th 4"
typical::report $root motion motion {^motion: conversion +[0-9]+ +swing .*$} 9 \
    {errors static_energy_pj changed_energy_pj} \
    "all 9 conversions after the warm-up were converted and judged"
