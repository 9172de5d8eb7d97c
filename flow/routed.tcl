# NERCA routed controller at one corner

proc fail {message} {
    puts "sta: $message"
    exit 1
}

# Load the routed design with its parasitics
# The tree is built, so the constraints propagate the clock.
read_liberty $::env(NERCA_LIBERTY)
read_db [file join $::env(NERCA_RESULTS) 6_final.odb]
set ::clock_tree_built 1
read_sdc $::env(NERCA_SDC_FILE)
read_spef [file join $::env(NERCA_RESULTS) 6_final.spef]
if {![check_setup -verbose]} {
    fail "the constraints leave part of the design untimed"
}
