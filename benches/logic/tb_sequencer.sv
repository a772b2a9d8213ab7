`timescale 1ns / 1ps

module tb_sequencer;

    localparam int SLEEP_TICKS = 40;
    localparam int TICK_LIMIT = 64 * 10 + SLEEP_TICKS + 200;
    localparam logic [15:0] STUCK_MASK = 16'h0008;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    always #50 clk = ~clk;

    // good macro
    logic        macro_clk, en, we, busy, done;
    logic [3:0]  a;
    logic [15:0] d, q;
    logic [9:0]  errors;

    wk_sequencer #(.SLEEP_TICKS(SLEEP_TICKS)) sequencer (
        .clk, .rst_n, .start, .q, .macro_clk, .en, .we, .a, .d, .busy, .done, .errors
    );
    wk_macro_model macro (.CLK(macro_clk), .EN(en), .WE(we), .A(a), .D(d), .TRIM(3'd3), .Q(q));

    // macro with bit 3 of Q stuck at 0
    logic        stuck_clk, stuck_en, stuck_we, stuck_busy, stuck_done;
    logic [3:0]  stuck_a;
    logic [15:0] stuck_d, stuck_q, stuck_read;
    logic [9:0]  stuck_errors;

    assign stuck_read = stuck_q & ~STUCK_MASK;

    wk_sequencer #(.SLEEP_TICKS(SLEEP_TICKS)) stuck_sequencer (
        .clk, .rst_n, .start, .q(stuck_read), .macro_clk(stuck_clk), .en(stuck_en), .we(stuck_we),
        .a(stuck_a), .d(stuck_d), .busy(stuck_busy), .done(stuck_done), .errors(stuck_errors)
    );
    wk_macro_model stuck_macro (
        .CLK(stuck_clk), .EN(stuck_en), .WE(stuck_we), .A(stuck_a), .D(stuck_d), .TRIM(3'd3), .Q(stuck_q)
    );

    // accesses and sleep as seen at the pins
    int writes = 0;
    int reads = 0;
    int sleep_ticks = 0;
    int longest_sleep = 0;
    int clocks_asleep = 0;
    int failures = 0;
    int ticks = 0;

    always @(posedge macro_clk) begin
        if (en && we)
            writes++;
        else if (en)
            reads++;
        else
            clocks_asleep++;
    end

    always @(posedge clk) begin
        if (busy && !en) begin
            sleep_ticks++;
            if (sleep_ticks > longest_sleep)
                longest_sleep = sleep_ticks;
        end else begin
            sleep_ticks = 0;
        end
    end

    function automatic logic [15:0] checkerboard(input int address, input logic flip);
        return ((address % 2) ? 16'hAAAA : 16'h5555) ^ {16{flip}};
    endfunction

    task automatic check(input string what, input logic good);
        if (!good) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic check_memory(input logic flip);
        int wrong = 0;
        for (int address = 0; address < 16; address++)
            if (macro.memory[address] !== checkerboard(address, flip))
                wrong++;
        check($sformatf("%0d words differ from the %s after its writes", wrong,
                        flip ? "inverse checkerboard" : "checkerboard"), wrong == 0);
    endtask

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        start = 1'b1;
        @(posedge clk);
        start = 1'b0;

        // checkerboard written, then its inverse, then the end of the test
        while (writes < 16 && ticks < TICK_LIMIT) begin
            @(posedge clk);
            ticks++;
        end
        wait (!macro_clk);
        #300;
        check_memory(1'b0);
        while (writes < 32 && ticks < TICK_LIMIT) begin
            @(posedge clk);
            ticks++;
        end
        wait (!macro_clk);
        #300;
        check_memory(1'b1);
        while (!(done && stuck_done) && ticks < TICK_LIMIT) begin
            @(posedge clk);
            ticks++;
        end
        #1000;

        check("the test finished within its tick limit", done && stuck_done);
        check($sformatf("%0d writes and %0d reads, 32 of each", writes, reads), writes == 32 && reads == 32);
        check($sformatf("%0d errors counted against a good macro", errors), errors == 0);
        check($sformatf("%0d errors counted with bit 3 stuck at 0, 16 expected", stuck_errors), stuck_errors == 16);
        check($sformatf("EN low for %0d ticks in the sleep, %0d asked", longest_sleep, SLEEP_TICKS),
              longest_sleep >= SLEEP_TICKS);
        check($sformatf("%0d macro clock edges while asleep", clocks_asleep), clocks_asleep == 0);
        check($sformatf("%0d misuses seen by the good macro", macro.violations), macro.violations == 0);
        check($sformatf("%0d misuses seen by the stuck macro", stuck_macro.violations), stuck_macro.violations == 0);

        $display("logic.failures = %0d", failures);
        $finish;
    end

endmodule
