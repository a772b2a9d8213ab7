`timescale 1ns / 1ps

// Behavioural model of the Wenkeep macro for logic simulation. Every misuse of the pins is printed
// and counted in violations; the data of a word read before its first write is unknown.

module wk_macro_model #(
    parameter real ACCESS_NS = 400.0,
    parameter real SETUP_NS = 50.0,
    parameter real HOLD_NS = 200.0
) (
    input  logic        CLK,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [2:0]  TRIM,
    output logic [15:0] Q
);

    logic [15:0] memory [16];
    logic [15:0] written;
    int          violations = 0;

    realtime     en_changed = -1.0e9;
    realtime     we_changed = -1.0e9;
    realtime     a_changed = -1.0e9;
    realtime     d_changed = -1.0e9;
    realtime     clock_fell = -1.0e9;
    logic        access = 1'b0;
    logic        writing = 1'b0;

    initial begin
        written = '0;
        Q = 'x;
    end

    function automatic void misuse(input string what);
        violations++;
        $display("%t wk_macro_model: %s", $realtime, what);
    endfunction

    function automatic logic inside_hold();
        return CLK === 1'b1 || $realtime - clock_fell < HOLD_NS;
    endfunction

    // pin changes inside the window of an access
    always @(EN) begin
        en_changed = $realtime;
        if (inside_hold() && (access || CLK === 1'b1))
            misuse("EN changed inside the setup and hold window");
    end

    always @(WE) begin
        we_changed = $realtime;
        if (access && inside_hold())
            misuse("WE changed inside the hold window of an access");
    end

    always @(A) begin
        a_changed = $realtime;
        if (access && inside_hold())
            misuse("A changed inside the hold window of an access");
    end

    always @(D) begin
        d_changed = $realtime;
        if (writing && inside_hold())
            misuse("D changed inside the hold window of a write");
    end

    // unknown pins while enabled
    always @(CLK, EN, WE, A, D, TRIM) begin
        if (EN === 1'b1 && (^{CLK, WE, A, D, TRIM}) === 1'bx)
            misuse("unknown input while EN is high");
    end

    always @(posedge CLK) begin
        if ((^EN) === 1'bx)
            misuse("EN unknown at the rising clock edge");
        if ($realtime - en_changed < SETUP_NS)
            misuse("EN changed within its setup time");

        access = EN === 1'b1;
        writing = access && WE === 1'b1;

        if (access) begin
            if ($realtime - we_changed < SETUP_NS)
                misuse("WE changed within its setup time");
            if ($realtime - a_changed < SETUP_NS)
                misuse("A changed within its setup time");
            if (writing && $realtime - d_changed < SETUP_NS)
                misuse("D changed within its setup time");

            if ((^{WE, A}) === 1'bx) begin
                Q <= #(ACCESS_NS) 'x;
            end else if (writing) begin
                memory[A] = D;
                written[A] = 1'b1;
            end else begin
                if (!written[A])
                    misuse($sformatf("word %0d read before any write", A));
                Q <= #(ACCESS_NS) written[A] ? memory[A] : 'x;
            end
        end
    end

    // the write drivers keep driving until the hold time after the falling edge
    always @(negedge CLK) begin
        clock_fell = $realtime;
        if (writing)
            memory[A] = D;
        #(HOLD_NS);
        if (CLK !== 1'b1) begin
            access = 1'b0;
            writing = 1'b0;
        end
    end

endmodule
