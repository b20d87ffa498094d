`timescale 1ns / 1ps

module pb_ctrl_bench;

    localparam real PERIOD    = 100.0;
    localparam real HIGH_TIME = 50.0;
    localparam real LOW_TIME  = PERIOD - HIGH_TIME;
    // the gate netlist with unit delays puts up to three cells between CLK or RSTN and an output
    localparam real EDGE_DELAY = 5.0;
    localparam real PHASE_STEP = 0.5;
    localparam real LOAD_A     = 50e-6;
    localparam real VOUT_LOW   = 3.3;
    localparam real VOUT_HIGH  = 3.8;
    localparam real VOUT_BAND  = 0.03;
    localparam real SETTLE     = 60000.0;

    logic RSTN;
    logic CLK = 1'b0, EN = 1'b0, RANGE = 1'b0, BIASOK = 1'b0;
    logic CLKG, ENG, RSEL;
    logic watch = 1'b0;
    logic clock_enable = 1'b1;
    real  load_a = LOAD_A;
    real  vpump_v, vpf_v, vout_v;

    int failures = 0;
    int checks   = 0;
    int clock_edges = 0;
    int clkg_failures, clkg_pulses, pump_failures, pump_pulses;
    real clkg_last_rise, pump_last_rise;

    pb_ctrl dut (.CLK, .RSTN, .EN, .RANGE, .BIASOK, .CLKG, .ENG, .RSEL);

    pb_model model (.clk(CLKG), .enable(ENG), .range_select(RSEL), .load_a,
                    .vpump_v, .vpf_v, .vout_v);

    // pulse width checks
    // pb_clkgen lets CLKG through only while ENG is high, so that product is checked as well.
    wire pump_clock = CLKG & ENG;

    clock_pulses #(.NAME("CLKG"), .HIGH_TIME(HIGH_TIME), .LOW_TIME(LOW_TIME), .EDGE_DELAY(EDGE_DELAY))
        clkg_check (.watch, .reference(CLK), .reset_n(RSTN), .pulse(CLKG),
                    .failures(clkg_failures), .pulses(clkg_pulses), .last_rise(clkg_last_rise));

    clock_pulses #(.NAME("CLKG and ENG"), .HIGH_TIME(HIGH_TIME), .LOW_TIME(LOW_TIME), .EDGE_DELAY(EDGE_DELAY))
        pump_check (.watch, .reference(CLK), .reset_n(RSTN), .pulse(pump_clock),
                    .failures(pump_failures), .pulses(pump_pulses), .last_rise(pump_last_rise));

    // bench clock
    initial forever begin
        #(LOW_TIME);
        if (clock_enable) CLK = 1'b1;
        #(HIGH_TIME);
        if (clock_enable) CLK = 1'b0;
    end

    always @(posedge CLK) clock_edges++;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    task automatic at_phase(input real phase);
        @(posedge CLK);
        #(phase);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge CLK);
    endtask

    // input under test: 0 EN, 1 BIASOK, 2 RANGE
    task automatic drive(input int which, input logic value);
        case (which)
            0: EN = value;
            1: BIASOK = value;
            default: RANGE = value;
        endcase
    endtask

    // CLK rising edges before the last change of ENG and of RSEL
    int      eng_edges = 0, rsel_edges = 0;
    realtime eng_time = 0.0, rsel_time = 0.0;
    always @(ENG)  begin eng_edges  = clock_edges; eng_time  = $realtime; end
    always @(RSEL) begin rsel_edges = clock_edges; rsel_time = $realtime; end

    function automatic int edges_since(input int which, input int edges, input realtime start);
        if (which == 2) return rsel_time > start ? rsel_edges - edges : -1;
        else            return eng_time > start ? eng_edges - edges : -1;
    endfunction

    function automatic string input_name(input int which);
        return which == 0 ? "EN" : which == 1 ? "BIASOK" : "RANGE";
    endfunction

    function automatic bit in_band(input real value, input real target, input real band);
        return value >= target * (1.0 - band) && value <= target * (1.0 + band);
    endfunction

    task automatic reset_and_start(input logic range_value);
        at_phase(PERIOD / 4.0);
        RSTN = 1'b0;
        EN = 1'b1;
        BIASOK = 1'b1;
        RANGE = range_value;
        cycles(2);
        at_phase(PERIOD / 3.0);
        RSTN = 1'b1;
        cycles(6);
    endtask

    // one input toggled at one phase of CLK, both ways
    task automatic toggle(input int which, input real phase);
        int edges, first;
        realtime start, last;
        string name;
        name = input_name(which);

        at_phase(phase);
        drive(which, 1'b1);
        start = $realtime;
        first = clock_edges;
        cycles(4);
        edges = edges_since(which, first, start);
        check(edges == 2, $sformatf("%s rising at phase %0.2f ns reached its output after %0d CLK edges", name, phase, edges));

        at_phase(phase);
        drive(which, 1'b0);
        start = $realtime;
        first = clock_edges;
        cycles(4);
        edges = edges_since(which, first, start);
        check(edges == 2, $sformatf("%s falling at phase %0.2f ns reached its output after %0d CLK edges", name, phase, edges));
        if (which != 2) begin
            last = clkg_last_rise;
            check(last - start <= 2.0 * PERIOD, $sformatf("CLKG rose %0.3f ns after %s fell at phase %0.2f ns", last - start, name, phase));
            check(ENG === 1'b0 && CLKG === 1'b0, $sformatf("CLKG or ENG still high after %s fell", name));
        end
    endtask

    // RSTN asserted at one phase of a running clock, then released
    task automatic reset_at(input real phase);
        int edges_eng, edges_rsel, first;
        realtime start;
        RANGE = 1'b1;
        cycles(6);
        at_phase(phase);
        RSTN = 1'b0;
        #(EDGE_DELAY);
        check(CLKG === 1'b0 && ENG === 1'b0 && RSEL === 1'b0,
              $sformatf("RSTN at phase %0.2f ns left CLKG %b ENG %b RSEL %b", phase, CLKG, ENG, RSEL));
        cycles(3);
        check(CLKG === 1'b0 && ENG === 1'b0 && RSEL === 1'b0, "an output rose while RSTN was low");
        at_phase(phase);
        RSTN = 1'b1;
        start = $realtime;
        first = clock_edges;
        cycles(6);
        edges_eng  = edges_since(0, first, start);
        edges_rsel = edges_since(2, first, start);
        check(edges_eng == 4 && edges_rsel == 4,
              $sformatf("after RSTN rose at phase %0.2f ns ENG took %0d and RSEL %0d CLK edges", phase, edges_eng, edges_rsel));
        RANGE = 1'b0;
        cycles(4);
    endtask

    // RSTN asserted with CLK held, so only the asynchronous clear can act
    task automatic reset_held(input logic level);
        realtime stop;
        RANGE = 1'b1;
        cycles(6);
        if (level) @(posedge CLK); else @(negedge CLK);
        #(1.0);
        clock_enable = 1'b0;
        #(2.0 * PERIOD);
        RSTN = 1'b0;
        #(EDGE_DELAY);
        check(CLK === level, "CLK was not held");
        check(CLKG === 1'b0 && ENG === 1'b0 && RSEL === 1'b0,
              $sformatf("RSTN with CLK held %b left CLKG %b ENG %b RSEL %b", level, CLKG, ENG, RSEL));
        #(2.0 * PERIOD);
        clock_enable = 1'b1;
        cycles(2);
        RSTN = 1'b1;
        RANGE = 1'b0;
        cycles(8);
    endtask

    task automatic heads_for(input logic range_value, input string when);
        real target, earlier, later;
        target = range_value ? VOUT_HIGH : VOUT_LOW;
        earlier = vout_v;
        RANGE = range_value;
        #(5000.0);
        later = vout_v;
        if (earlier < target * (1.0 - VOUT_BAND))
            check(later > earlier, $sformatf("%s VOUT went from %0.4f to %0.4f V in 5 us, not up to %0.2f V", when, earlier, later, target));
        else if (earlier > target * (1.0 + VOUT_BAND))
            check(later < earlier, $sformatf("%s VOUT went from %0.4f to %0.4f V in 5 us, not down to %0.2f V", when, earlier, later, target));
        #(SETTLE - 5000.0);
        $display("VOUT %0.4f V and VPF %0.4f V %0.0f us %s, target %0.2f V", vout_v, vpf_v, SETTLE / 1000.0, when, target);
        check(in_band(vout_v, target, VOUT_BAND), $sformatf("%s VOUT is %0.4f V, not within 3%% of %0.2f V", when, vout_v, target));
        check(vpf_v > vout_v, $sformatf("%s VPF %0.4f V is not above VOUT %0.4f V", when, vpf_v, vout_v));
    endtask

    initial begin
        real phase, stopped;
        int which;

        // reset and the first start
        #(0.5);
        RSTN = 1'b0;
        #(EDGE_DELAY);
        check(CLKG === 1'b0 && ENG === 1'b0 && RSEL === 1'b0, "outputs not cleared by RSTN before the first CLK edge");
        cycles(3);
        watch = 1'b1;
        reset_and_start(1'b0);
        check(ENG === 1'b1 && clkg_pulses > 0, "no CLKG after the first start");

        // phase sweeps of EN, BIASOK and RANGE
        for (which = 0; which < 3; which++) begin
            EN = 1'b1;
            BIASOK = 1'b1;
            RANGE = 1'b0;
            drive(which, 1'b0);
            cycles(4);
            for (phase = PHASE_STEP / 2.0; phase < PERIOD; phase += PHASE_STEP)
                toggle(which, phase);
            EN = 1'b1;
            BIASOK = 1'b1;
        end

        // reset at every phase, and with CLK held high and low
        cycles(4);
        for (phase = PHASE_STEP / 2.0; phase < PERIOD; phase += PHASE_STEP)
            reset_at(phase);
        reset_held(1'b1);
        reset_held(1'b0);

        // the model follows RSEL
        reset_and_start(1'b0);
        #(SETTLE);
        $display("VOUT %0.4f V and VPF %0.4f V %0.0f us after start-up, target %0.2f V", vout_v, vpf_v, SETTLE / 1000.0, VOUT_LOW);
        check(in_band(vout_v, VOUT_LOW, VOUT_BAND), $sformatf("after start-up VOUT is %0.4f V, not within 3%% of %0.2f V", vout_v, VOUT_LOW));
        heads_for(1'b1, "after RANGE rose");
        heads_for(1'b0, "after RANGE fell");
        heads_for(1'b1, "after RANGE rose again");
        EN = 1'b0;
        #(20000.0);
        stopped = vout_v;
        check(stopped < VOUT_HIGH * (1.0 - VOUT_BAND), $sformatf("VOUT still %0.4f V 20 us later EN fell", stopped));

        watch = 1'b0;
        failures += clkg_failures + pump_failures;
        $display("VOUT %0.4f V 20 us after EN fell", stopped);
        $display("checks %0d, CLKG pulses %0d", checks, clkg_pulses);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
