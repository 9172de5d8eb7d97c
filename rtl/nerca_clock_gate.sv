// NERCA clock gate

`timescale 1ns / 1ps

// The enable passes while the clock is low, so an enable that moves with the clock's
// rising edge cannot cut or stretch a pulse.
module nerca_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated = clk & enable_latched;

endmodule
