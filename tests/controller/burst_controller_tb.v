// Burst controller bench

`timescale 1ns / 1ps

// Name the flip-flops to set at power-up
`ifndef FIRST_FLOP
`define FIRST_FLOP first_edge
`endif
`ifndef SECOND_FLOP
`define SECOND_FLOP second_edge
`endif

// Model the ring and judge STOP
module controller_rules #(
    parameter real PERIOD = 100.0,
    parameter real RESTART = 5.0,
    parameter real FALL_LIMIT = 1.0,
    parameter real STEP = 0.25,
    parameter integer RISE_PERIODS = 3,
    parameter PARK_LEVEL = 1'b0
) (
    input ABOVE,
    input STOP,
    output reg CLKOUT = PARK_LEVEL
);

    string case_name = "none";
    reg last_stop = 1'bx;
    reg powered = 1'b0;
    reg minimum_burst = 1'b0;
    integer rises = 0;
    realtime restart_time = 0.0;
    reg last_above = 1'bx;
    realtime above_since = 0.0;

    task fail(input string message);
        begin
            if (burst_controller_tb.line_open)
                $display("");
            $display("controller bench: FAIL: %0s at %0.3f ns: %0s", case_name, $realtime, message);
            $fatal(1, "controller bench stopped on the first wrong STOP");
        end
    endtask

    // Run the ring while STOP is low
    // Give the first edge after a restart only RESTART ns, since the parked ring may release CLKOUT after a few stage delays.
    always begin : ring
        wait (STOP === 1'b0);
        begin : run
            fork
                begin
                    #(RESTART) CLKOUT = ~CLKOUT;
                    forever #(PERIOD / 2.0) CLKOUT = ~CLKOUT;
                end
                begin
                    wait (STOP !== 1'b0);
                    disable run;
                end
            join
        end
        CLKOUT = PARK_LEVEL;
    end

    // Count rising edges since the restart
    always @(posedge CLKOUT)
        rises = rises + 1;

    task restart;
        begin
            minimum_burst = 1'b1;
            rises = 0;
            restart_time = $realtime;
        end
    endtask

    // Count a cold start as a restart
    // Leave the minimum burst unarmed after a power-up with ABOVE high, since no pair of flip-flops can tell a half-counted burst from a power-up state.
    always @(ABOVE)
        if (ABOVE === 1'b0 && !powered) begin
            powered = 1'b1;
            restart;
        end else if (ABOVE === 1'b1) begin
            powered = 1'b1;
        end

    // Judge every change of STOP
    always @(STOP) begin
        if (STOP === 1'b0 && last_stop === 1'b1)
            restart;
        if (STOP === 1'b1 && last_stop !== 1'b1) begin
            if (minimum_burst && rises < 2)
                fail($sformatf("STOP rose after %0d rising CLKOUT edges, %0.3f ns after the restart, before one whole CLKOUT period",
                               rises, $realtime - restart_time));
        end
        last_stop = STOP;
    end

    // Sample STOP against ABOVE
    // Time ABOVE from the first sample that sees it, since a sample may fall in the same step as a change of ABOVE.
    always begin
        #(STEP);
        if (ABOVE !== last_above)
            above_since = $realtime;
        last_above = ABOVE;
        if (ABOVE === 1'b0 && STOP !== 1'b0 && $realtime - above_since >= FALL_LIMIT)
            fail($sformatf("STOP is %b while ABOVE has been low for %0.3f ns", STOP, $realtime - above_since));
        if (ABOVE === 1'b1 && STOP !== 1'b1 && $realtime - above_since > RISE_PERIODS * PERIOD)
            fail($sformatf("STOP is %b while ABOVE has been high for %0d CLKOUT periods", STOP, RISE_PERIODS));
    end

endmodule

module burst_controller_tb;

    parameter real PERIOD = 100.0;
    parameter real RESTART = 5.0;
    parameter PARK_LEVEL = 1'b0;
    parameter integer CASE_PERIODS = 20;

    localparam real GLITCH = 0.3 * PERIOD;
    localparam real SHORT_GLITCH = 2.0;
    localparam real HIGH_GLITCH = 0.6 * PERIOD;

    reg line_open = 1'b0;
    integer powered_up = 0;
    realtime case_start = 0.0;

    // Stop a case that hangs
    always begin
        #(PERIOD);
        if ($realtime - case_start > CASE_PERIODS * PERIOD)
            rules.fail($sformatf("the case did not end within %0d CLKOUT periods", CASE_PERIODS));
    end

    // Start every power-up state
    // Hold ABOVE unknown until the flip-flops hold their power-up state, since a simulated clear acts on the falling edge of ABOVE and the silicon's clear acts on its level.
    genvar state;
    generate
        for (state = 0; state < 8; state = state + 1) begin : power_up
            reg above;
            wire clkout;
            wire stop;
            burst_controller dut (.ABOVE(above), .CLKOUT(clkout), .STOP(stop));
            controller_rules #(.PERIOD(PERIOD), .RESTART(RESTART), .PARK_LEVEL(PARK_LEVEL))
                rules (.ABOVE(above), .STOP(stop), .CLKOUT(clkout));

            initial begin
                dut.`FIRST_FLOP = state % 2;
                dut.`SECOND_FLOP = state / 2 % 2;
                rules.case_name = $sformatf("power_up_first%0d_second%0d_above_%0s",
                                            state % 2, state / 2 % 2, state / 4 ? "high" : "low");
                #0.001 above = state / 4;
                if (state / 4 == 0) begin
                    // Raise ABOVE before the first edge
                    #(RESTART / 2.0) above = 1'b1;
                    wait (stop === 1'b1);
                    #(PERIOD) above = 1'b0;
                    #(2.0 * PERIOD);
                end else begin
                    // Drop ABOVE once parked
                    wait (stop === 1'b1);
                    #(PERIOD) above = 1'b0;
                    #(2.0 * PERIOD) above = 1'b1;
                    wait (stop === 1'b1);
                    #(PERIOD);
                end
                $display("controller bench: case %0s ... ok", rules.case_name);
                powered_up = powered_up + 1;
            end
        end
    endgenerate

    // Drive the transition cases
    reg above;
    wire clkout;
    wire stop;
    burst_controller dut (.ABOVE(above), .CLKOUT(clkout), .STOP(stop));
    controller_rules #(.PERIOD(PERIOD), .RESTART(RESTART), .PARK_LEVEL(PARK_LEVEL))
        rules (.ABOVE(above), .STOP(stop), .CLKOUT(clkout));

    task begin_case(input string name);
        begin
            rules.case_name = name;
            case_start = $realtime;
            $write("controller bench: case %0s ... ", name);
            line_open = 1'b1;
        end
    endtask

    task end_case;
        begin
            $display("ok");
            line_open = 1'b0;
        end
    endtask

    task wait_for_stop(input value);
        realtime deadline;
        begin
            deadline = $realtime + 4.0 * PERIOD;
            while (stop !== value && $realtime < deadline)
                #(0.25);
            if (stop !== value)
                rules.fail($sformatf("STOP is %b, expected %b", stop, value));
        end
    endtask

    localparam CLOCK_LOW = 0, CLOCK_HIGH = 1, RISING_EDGE = 2, FALLING_EDGE = 3, BEFORE_FIRST_EDGE = 4;

    function string phase_name(input integer phase);
        case (phase)
            CLOCK_LOW:   phase_name = "clock_low";
            CLOCK_HIGH:  phase_name = "clock_high";
            RISING_EDGE: phase_name = "rising_edge";
            FALLING_EDGE: phase_name = "falling_edge";
            default:     phase_name = "before_first_edge";
        endcase
    endfunction

    // Wait for the next such phase
    task align(input integer phase);
        begin
            case (phase)
                CLOCK_LOW:   begin @(negedge clkout); #(PERIOD / 4.0); end
                CLOCK_HIGH:  begin @(posedge clkout); #(PERIOD / 4.0); end
                RISING_EDGE: @(posedge clkout);
                FALLING_EDGE: @(negedge clkout);
                default:     #(RESTART / 2.0);
            endcase
        end
    endtask

    // Park, then run again
    task park_and_run;
        begin
            above = 1'b1;
            wait_for_stop(1'b1);
            #(PERIOD) above = 1'b0;
            wait_for_stop(1'b0);
            #(2.0 * PERIOD);
        end
    endtask

    integer phase;

    initial begin
        $display("controller bench: CLKOUT period %0.1f ns, first edge %0.1f ns after a restart, parks %0s",
                 PERIOD, RESTART, PARK_LEVEL ? "high" : "low");
        rules.case_name = "cold_start";
        #0.001 above = 1'b0;

        // Wait for the power-up cases
        wait (powered_up == 8);

        begin_case("cold_start");
        wait_for_stop(1'b0);
        #(PERIOD);
        if (rules.rises < 1)
            rules.fail("the ring did not run after a cold start");
        end_case;

        // Raise ABOVE during a long burst
        for (phase = 0; phase < 4; phase = phase + 1) begin
            begin_case($sformatf("rise_in_burst_%0s", phase_name(phase)));
            align(phase);
            above = 1'b1;
            wait_for_stop(1'b1);
            #(PERIOD) above = 1'b0;
            wait_for_stop(1'b0);
            #(2.0 * PERIOD);
            end_case;
        end

        // Raise ABOVE just after a restart
        for (phase = 0; phase < 5; phase = phase + 1) begin
            begin_case($sformatf("rise_after_restart_%0s", phase_name(phase)));
            above = 1'b1;
            wait_for_stop(1'b1);
            #(PERIOD) above = 1'b0;
            wait_for_stop(1'b0);
            align(phase);
            above = 1'b1;
            wait_for_stop(1'b1);
            #(PERIOD) above = 1'b0;
            wait_for_stop(1'b0);
            #(2.0 * PERIOD);
            end_case;
        end

        // Drop ABOVE mid-burst
        for (phase = 0; phase < 4; phase = phase + 1) begin
            begin_case($sformatf("fall_mid_burst_%0s", phase_name(phase)));
            align(CLOCK_LOW);
            above = 1'b1;
            @(posedge clkout);
            // Stay in the first high phase
            if (phase == CLOCK_HIGH)
                #(PERIOD / 4.0);
            else
                align(phase);
            above = 1'b0;
            wait_for_stop(1'b0);
            #(PERIOD) above = 1'b1;
            wait_for_stop(1'b1);
            #(PERIOD) above = 1'b0;
            wait_for_stop(1'b0);
            #(2.0 * PERIOD);
            end_case;
        end

        // Drop ABOVE mid-park
        begin_case("fall_mid_park");
        park_and_run;
        end_case;

        // Drop ABOVE briefly while parked
        begin_case("low_glitch_in_park");
        above = 1'b1;
        wait_for_stop(1'b1);
        #(PERIOD) above = 1'b0;
        #(GLITCH) above = 1'b1;
        wait_for_stop(1'b1);
        #(PERIOD) above = 1'b0;
        wait_for_stop(1'b0);
        #(2.0 * PERIOD);
        end_case;

        begin_case("short_low_glitch_in_park");
        above = 1'b1;
        wait_for_stop(1'b1);
        #(PERIOD) above = 1'b0;
        #(SHORT_GLITCH) above = 1'b1;
        wait_for_stop(1'b1);
        #(PERIOD) above = 1'b0;
        wait_for_stop(1'b0);
        #(2.0 * PERIOD);
        end_case;

        // Raise ABOVE briefly during a burst
        begin_case("high_glitch_in_burst");
        align(CLOCK_LOW);
        above = 1'b1;
        #(HIGH_GLITCH) above = 1'b0;
        wait_for_stop(1'b0);
        #(2.0 * PERIOD);
        end_case;

        begin_case("short_high_glitch_in_burst");
        @(posedge clkout);
        #(PERIOD - SHORT_GLITCH / 2.0) above = 1'b1;
        #(SHORT_GLITCH) above = 1'b0;
        wait_for_stop(1'b0);
        #(2.0 * PERIOD);
        end_case;

        $display("controller bench: PASS");
        $finish(0);
    end

endmodule
