`timescale 1ns / 1ps

// Every flip-flop starts unknown, since nothing here or in pb_ctrl gives one an initial value.
module pb_ctrl_reset;

    localparam real PERIOD = 100.0;

    logic CLK = 1'b0, EN = 1'b1, RANGE = 1'b1, BIASOK = 1'b1;
    logic RSTN = 1'b1;
    logic CLKG, ENG, RSEL;
    logic clock_enable = 1'b0;
    int   unknowns = 0;
    int   samples  = 0;

    pb_ctrl dut (.CLK, .RSTN, .EN, .RANGE, .BIASOK, .CLKG, .ENG, .RSEL);

    initial forever begin
        #(PERIOD / 2.0);
        if (clock_enable) CLK = ~CLK;
    end

    task automatic sample(input string when);
        samples++;
        if ((^{CLKG, ENG, RSEL}) === 1'bx) begin
            unknowns++;
            if (unknowns <= 10)
                $display("UNKNOWN at %0.3f ns %s: CLKG %b ENG %b RSEL %b", $realtime, when, CLKG, ENG, RSEL);
        end
    endtask

    initial begin
        // asynchronous clear with CLK stopped
        #(PERIOD);
        RSTN = 1'b0;
        #(PERIOD / 10.0);
        sample("after RSTN fell with CLK stopped");

        // reset held while CLK runs, then released
        clock_enable = 1'b1;
        repeat (8) begin
            #(PERIOD / 4.0);
            sample("while RSTN is low");
        end
        RSTN = 1'b1;
        repeat (80) begin
            #(PERIOD / 4.0);
            sample("after RSTN rose");
        end

        // inputs toggled after the reset
        EN = 1'b0;
        repeat (20) begin
            #(PERIOD / 4.0);
            sample("after EN fell");
        end
        RANGE = 1'b0;
        BIASOK = 1'b0;
        repeat (20) begin
            #(PERIOD / 4.0);
            sample("after RANGE and BIASOK fell");
        end
        EN = 1'b1;
        BIASOK = 1'b1;
        repeat (20) begin
            #(PERIOD / 4.0);
            sample("after EN and BIASOK rose");
        end

        $display("samples %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
