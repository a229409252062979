// Burst controller

module burst_controller (
    input  ABOVE,
    input  CLKOUT,
    output STOP
);

    reg first_edge;
    reg second_edge;

    // Count rising edges only, since the ring may give its first edge soon after a restart and only a rise to rise spans one whole period.
    // Set on the first edge
    always @(posedge CLKOUT or negedge ABOVE)
        if (!ABOVE)
            first_edge <= 1'b0;
        else
            first_edge <= 1'b1;

    // Follow on the second edge
    always @(posedge CLKOUT or negedge ABOVE)
        if (!ABOVE)
            second_edge <= 1'b0;
        else
            second_edge <= first_edge;

    // Gate STOP with ABOVE too, so that STOP falls through one gate whatever state the flip-flops hold.
    assign STOP = ABOVE & second_edge;

endmodule
