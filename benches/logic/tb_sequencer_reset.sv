`timescale 1ns / 1ps

module tb_sequencer_reset;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    always #50 clk = ~clk;

    // q is unknown until the macro's first read, so it stays unknown here
    logic [15:0] q = 'x;
    logic        macro_clk, en, we, busy, done;
    logic [3:0]  a;
    logic [15:0] d;
    logic [9:0]  errors;

    wk_sequencer sequencer (
        .clk, .rst_n, .start, .q, .macro_clk, .en, .we, .a, .d, .busy, .done, .errors
    );

    int unknown = 0;
    logic [34:0] outputs;
    assign outputs = {macro_clk, en, we, a, d, busy, done, errors};

    task automatic sample();
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if ($isunknown(outputs[bit_index]))
                unknown++;
    endtask

    // sampled in reset, after its release and through the first writes
    initial begin
        #1 rst_n = 1'b0;
        #9 sample();
        repeat (3) @(posedge clk);
        #10 sample();
        rst_n = 1'b1;
        repeat (5) begin
            @(posedge clk);
            #10 sample();
        end
        start = 1'b1;
        @(posedge clk);
        start = 1'b0;
        repeat (100) begin
            @(posedge clk);
            #10 sample();
        end

        $display("logic.unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
