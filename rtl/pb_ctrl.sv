`timescale 1ns / 1ps

module pb_ctrl (
    input  logic CLK,
    input  logic RSTN,
    input  logic EN,
    input  logic RANGE,
    input  logic BIASOK,
    output logic CLKG,
    output logic ENG,
    output logic RSEL
);

    logic [1:0] reset_sync;
    logic [1:0] enable_sync;
    logic [1:0] biasok_sync;
    logic [1:0] range_sync;
    logic       enable;
    logic       gate;
    logic       reset_n;

    // reset release
    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN) reset_sync <= 2'b00;
        else       reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // input synchronisers
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            enable_sync <= 2'b00;
            biasok_sync <= 2'b00;
            range_sync  <= 2'b00;
        end else begin
            enable_sync <= {enable_sync[0], EN};
            biasok_sync <= {biasok_sync[0], BIASOK};
            range_sync  <= {range_sync[0], RANGE};
        end

    assign enable = enable_sync[1] & biasok_sync[1];
    assign RSEL   = range_sync[1];

    // clock gate
    // The gate flip-flop changes only while CLK is low, so CLKG never carries a runt pulse.
    always_ff @(negedge CLK or negedge reset_n)
        if (!reset_n) gate <= 1'b0;
        else          gate <= enable;

    // ENG is taken from the gate flip-flop, since pb_clkgen ANDs it with CLKG again and an ENG
    // that fell at a rising edge of CLK would cut the last CLKG pulse short there.
    assign CLKG = CLK & gate;
    assign ENG  = gate;

endmodule
