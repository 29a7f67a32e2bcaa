`timescale 1ns / 1ps

module search_tb;

    localparam real COUNT_MHZ = 2.5;
    localparam real BUDGET_MHZ = 10.0;
    localparam int SEARCH_CYCLES = 1700;
    localparam int ERROR_CYCLES = 400;
    localparam int RUN_CYCLES = 40000;

    localparam logic [1:0] TT = 2'd0;
    localparam logic [1:0] SS_COLD = 2'd1;
    localparam logic [1:0] FF_HOT = 2'd2;

    localparam logic [1:0] RUN = 2'd0;
    localparam logic [1:0] HELD_LOW = 2'd1;
    localparam logic [1:0] HELD_HIGH = 2'd2;
    localparam logic [1:0] THIRD = 2'd3;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic [10:0] target = 11'd976;
    logic [1:0] corner = TT;
    logic [1:0] mode = HELD_LOW;

    logic presc;
    logic [4:0] code;
    logic done;
    logic error;

    int failures = 0;
    int unknown_outputs = 0;
    int cycles = 0;
    logic reset_applied = 1'b0;

    search dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .presc(presc),
        .target(target),
        .code(code),
        .done(done),
        .error(error)
    );

    oscillator model (
        .code(code),
        .corner(corner),
        .mode(mode),
        .presc(presc)
    );

    always #12.5 clk = ~clk;

    // reset test

    // Outputs are sampled at both clock edges once rst_n has fallen. Icarus
    // starts every flop at X, so an output missing its reset shows up here.
    // The reduction XOR stands in for $isunknown, which Icarus 12 and 13 get
    // wrong on some concatenations.
    always @(negedge rst_n)
        reset_applied = 1'b1;

    always @(clk)
        if (reset_applied && (^{code, done, error}) === 1'bx)
            unknown_outputs++;

    // watchdog

    always @(posedge clk) begin
        cycles++;
        if (cycles > RUN_CYCLES) begin
            $display("watchdog: bench still running after %0d cycles", RUN_CYCLES);
            $finish;
        end
    end

    // helpers

    function automatic real frequency_mhz(input logic [1:0] which, input logic [4:0] index);
        return model.frequency_mhz(which, index);
    endfunction

    function automatic real distance_mhz(input logic [1:0] which, input logic [4:0] index, input real wanted_mhz);
        real difference;
        difference = frequency_mhz(which, index) - wanted_mhz;
        return difference < 0.0 ? -difference : difference;
    endfunction

    function automatic real best_distance_mhz(input logic [1:0] which, input real wanted_mhz);
        real best;
        best = distance_mhz(which, 5'd0, wanted_mhz);
        for (int index = 1; index < 32; index++)
            if (distance_mhz(which, index[4:0], wanted_mhz) < best)
                best = distance_mhz(which, index[4:0], wanted_mhz);
        return best;
    endfunction

    task automatic report(input string name, input bit passed, input string detail);
        if (!passed)
            failures++;
        $display("case %s %s: %s", name, passed ? "pass" : "fail", detail);
    endtask

    task automatic reset_pulse;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
    endtask

    task automatic start_pulse;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    // cycles from the call until done, or -1 when the bound runs out
    task automatic wait_done(input int bound, output int taken);
        taken = 0;
        while (done !== 1'b1 && taken < bound) begin
            @(negedge clk);
            taken++;
        end
        if (done !== 1'b1)
            taken = -1;
    endtask

    // searched code against the target, as the counts allow
    task automatic check_search(input string name, input logic [1:0] which, input int taken);
        real wanted_mhz;
        real found_mhz;
        real best_mhz;
        wanted_mhz = target * COUNT_MHZ;
        if (taken < 0)
            report(name, 1'b0, "done never rose");
        else if (error !== 1'b0 || $isunknown(code))
            report(name, 1'b0, $sformatf("error %b, code %b", error, code));
        else begin
            found_mhz = distance_mhz(which, code, wanted_mhz);
            best_mhz = best_distance_mhz(which, wanted_mhz);
            report(name, found_mhz <= BUDGET_MHZ && found_mhz <= best_mhz + COUNT_MHZ,
                   $sformatf("code %0d at %.1f MHz for %.1f MHz, best %.1f MHz off, %0d cycles",
                             code, frequency_mhz(which, code), wanted_mhz, best_mhz, taken));
        end
    endtask

    task automatic check_error(input string name, input int taken);
        if (taken < 0)
            report(name, 1'b0, "done never rose");
        else
            report(name, error === 1'b1, $sformatf("error %b, code %0d, %0d cycles", error, code, taken));
    endtask

    task automatic check_cleared(input string name, output bit cleared);
        cleared = {code, done, error} === 7'b0;
        if (!cleared)
            report(name, 1'b0, $sformatf("code %b, done %b, error %b during reset", code, done, error));
    endtask

    // cases

    initial begin
        int taken;
        bit cleared;

        // rst_n falls from X one delta into time zero, after the flops wait on
        // it, so the asynchronous reset acts with no clock or presc edge
        #0 rst_n = 1'b0;
        $display("tables: tt, ss_cold, ff_hot; target %0d counts", target);

        // presc held low from power-up, so only the asynchronous reset clears
        // the prescaler flops, which are looked at by name for that reason
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        if ((^{dut.gate_meta, dut.gate_sync, dut.ack, dut.count}) === 1'bx)
            report("presc_held_low", 1'b0, "prescaler flops unknown after reset");
        else begin
            start_pulse();
            wait_done(ERROR_CYCLES, taken);
            check_error("presc_held_low", taken);
        end
        mode = RUN;

        // one search per corner
        for (int which = 0; which < 3; which++) begin
            corner = which[1:0];
            target = 11'd976;
            reset_pulse();
            start_pulse();
            wait_done(SEARCH_CYCLES, taken);
            check_search(which == 0 ? "search_tt" : which == 1 ? "search_ss_cold" : "search_ff_hot",
                         corner, taken);
        end

        // ends of the code range
        corner = TT;
        target = 11'd1100;
        reset_pulse();
        start_pulse();
        wait_done(SEARCH_CYCLES, taken);
        report("target_above_code_0", taken >= 0 && error === 1'b0 && code === 5'd0,
               $sformatf("code %0d, error %b, %0d cycles", code, error, taken));

        target = 11'd880;
        reset_pulse();
        start_pulse();
        wait_done(SEARCH_CYCLES, taken);
        report("target_below_code_31", taken >= 0 && error === 1'b0 && code === 5'd31,
               $sformatf("code %0d, error %b, %0d cycles", code, error, taken));

        // stopped and runaway prescaler
        target = 11'd976;
        mode = HELD_HIGH;
        reset_pulse();
        start_pulse();
        wait_done(ERROR_CYCLES, taken);
        check_error("presc_held_high", taken);

        mode = THIRD;
        reset_pulse();
        start_pulse();
        wait_done(SEARCH_CYCLES, taken);
        check_error("presc_third_harmonic", taken);

        // reset in the middle of the first gate, away from a clock edge
        mode = RUN;
        reset_pulse();
        start_pulse();
        repeat (8 + 128) @(negedge clk);
        #3.0 rst_n = 1'b0;
        #1.0 check_cleared("reset_mid_gate", cleared);
        for (int held = 0; held < 3 && cleared; held++) begin
            @(negedge clk);
            check_cleared("reset_mid_gate", cleared);
        end
        rst_n = 1'b1;
        if (cleared) begin
            start_pulse();
            wait_done(SEARCH_CYCLES, taken);
            check_search("reset_mid_gate", TT, taken);
        end

        // error cleared by reset
        mode = HELD_LOW;
        reset_pulse();
        start_pulse();
        wait_done(ERROR_CYCLES, taken);
        mode = RUN;
        if (taken < 0 || error !== 1'b1)
            report("error_cleared_by_reset", 1'b0, "no error with presc held low");
        else begin
            @(negedge clk);
            #5.0 rst_n = 1'b0;
            #1.0 check_cleared("error_cleared_by_reset", cleared);
            @(negedge clk);
            rst_n = 1'b1;
            if (cleared) begin
                start_pulse();
                wait_done(SEARCH_CYCLES, taken);
                check_search("error_cleared_by_reset", TT, taken);
            end
        end

        // a second search without reset, with a start edge during it that must be ignored
        target = 11'd1000;
        start_pulse();
        if (done !== 1'b0)
            report("start_again", 1'b0, "done still high after start");
        else begin
            repeat (1000) @(negedge clk);
            start_pulse();
            wait_done(SEARCH_CYCLES - 1002, taken);
            check_search("start_again", TT, taken);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
