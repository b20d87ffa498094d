`timescale 1ns / 1ps

module clock_pulses #(
    parameter string NAME       = "CLKG",
    parameter real   HIGH_TIME  = 50.0,
    parameter real   LOW_TIME   = 50.0,
    parameter real   EDGE_DELAY = 5.0,
    parameter real   TOLERANCE  = 0.01
) (
    input  logic watch,
    input  logic reference,
    input  logic reset_n,
    input  logic pulse,
    output int   failures,
    output int   pulses,
    output real  last_rise
);

    realtime reference_rise = -1.0e9;
    realtime reference_fall = -1.0e9;
    realtime reset_fall     = -1.0e9;
    realtime rise           = -1.0e9;
    realtime fall           = -1.0e9;

    initial begin
        failures  = 0;
        pulses    = 0;
        last_rise = -1.0e9;
    end

    task automatic fail(input string message);
        failures++;
        if (failures <= 10)
            $display("FAIL %s at %0.3f ns: %s", NAME, $realtime, message);
    endtask

    always @(posedge reference) reference_rise = $realtime;
    always @(negedge reference) reference_fall = $realtime;
    always @(negedge reset_n)   reset_fall     = $realtime;

    // every pulse must be a whole CLK pulse, cut short only by a reset
    always @(pulse) if (watch) begin
        if (pulse === 1'b1) begin
            if (reset_n !== 1'b1 && $realtime - reset_fall > EDGE_DELAY)
                fail("rises while RSTN is low");
            if ($realtime - reference_rise > EDGE_DELAY)
                fail($sformatf("rises %0.3f ns after the CLK rising edge", $realtime - reference_rise));
            if ($realtime - fall < LOW_TIME - TOLERANCE)
                fail($sformatf("low for %0.3f ns, CLK is low for %0.3f ns", $realtime - fall, LOW_TIME));
            rise      = $realtime;
            last_rise = $realtime;
            pulses++;
        end else if (pulse === 1'b0) begin
            if ($realtime - reset_fall > EDGE_DELAY) begin
                if ($realtime - reference_fall > EDGE_DELAY)
                    fail($sformatf("falls %0.3f ns after the CLK falling edge", $realtime - reference_fall));
                if ($realtime - rise < HIGH_TIME - TOLERANCE || $realtime - rise > HIGH_TIME + TOLERANCE)
                    fail($sformatf("high for %0.3f ns, CLK is high for %0.3f ns", $realtime - rise, HIGH_TIME));
            end
            fall = $realtime;
        end else begin
            fail("unknown");
        end
    end

endmodule
