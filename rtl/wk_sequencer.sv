// Checkerboard test of the Wenkeep macro from the host side: the checkerboard is written to all 16
// words and read back, then its inverse is written, EN is dropped for a sleep with the macro clock
// stopped, and the inverse is read back. Every bit read wrong adds one to errors.

module wk_sequencer #(
    parameter int TICKS_PER_CYCLE = 10,
    parameter int CLOCK_RISE_TICK = 2,
    parameter int CLOCK_FALL_TICK = 7,
    parameter int SAMPLE_TICK = 9,
    parameter int SLEEP_TICKS = 100_000_000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] q,
    output logic        macro_clk,
    output logic        en,
    output logic        we,
    output logic [3:0]  a,
    output logic [15:0] d,
    output logic        busy,
    output logic        done,
    output logic [9:0]  errors
);

    typedef enum logic [2:0] {
        IDLE,
        WRITE,
        READ,
        SLEEP,
        FINISHED
    } state_t;

    localparam int TICK_WIDTH = $clog2(TICKS_PER_CYCLE);
    localparam int SLEEP_WIDTH = $clog2(SLEEP_TICKS + 1);

    state_t                 state;
    logic                   inverse;
    logic [3:0]             address;
    logic [TICK_WIDTH-1:0]  tick;
    logic [SLEEP_WIDTH-1:0] sleep_count;

    logic                   last_tick;
    logic                   last_word;
    logic [15:0]            expected;
    logic [4:0]             wrong_bits;

    assign last_tick = tick == TICK_WIDTH'(TICKS_PER_CYCLE - 1);
    assign last_word = address == 4'd15;
    assign busy = state != IDLE && state != FINISHED;

    function automatic logic [15:0] checkerboard(input logic [3:0] word_address, input logic flip);
        checkerboard = (word_address[0] ? 16'hAAAA : 16'h5555) ^ {16{flip}};
    endfunction

    assign expected = checkerboard(address, inverse);

    always_comb begin
        wrong_bits = '0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            wrong_bits = wrong_bits + 5'(q[bit_index] ^ expected[bit_index]);
    end

    // access cycles: pins change at tick 0 of each cycle, the macro clock is high between its two ticks
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            inverse <= 1'b0;
            address <= '0;
            tick <= '0;
            sleep_count <= '0;
            macro_clk <= 1'b0;
            en <= 1'b0;
            we <= 1'b0;
            a <= '0;
            d <= '0;
            done <= 1'b0;
            errors <= '0;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (start) begin
                        state <= WRITE;
                        inverse <= 1'b0;
                        address <= '0;
                        tick <= '0;
                        done <= 1'b0;
                        errors <= '0;
                        en <= 1'b1;
                        we <= 1'b1;
                        a <= 4'd0;
                        d <= checkerboard(4'd0, 1'b0);
                    end
                end

                WRITE, READ: begin
                    tick <= last_tick ? '0 : tick + 1'b1;

                    if (tick == TICK_WIDTH'(CLOCK_RISE_TICK - 1))
                        macro_clk <= 1'b1;
                    if (tick == TICK_WIDTH'(CLOCK_FALL_TICK - 1))
                        macro_clk <= 1'b0;

                    if (state == READ && tick == TICK_WIDTH'(SAMPLE_TICK - 1))
                        errors <= errors + 10'(wrong_bits);

                    if (last_tick) begin
                        address <= address + 1'b1;
                        a <= address + 1'b1;
                        d <= checkerboard(address + 1'b1, inverse);

                        if (last_word) begin
                            if (state == WRITE && !inverse) begin
                                state <= READ;
                                we <= 1'b0;
                            end else if (state == READ && !inverse) begin
                                state <= WRITE;
                                inverse <= 1'b1;
                                we <= 1'b1;
                                d <= checkerboard(4'd0, 1'b1);
                            end else if (state == WRITE) begin
                                // en falls 3 ticks after the macro clock, which is the hold time of the last write
                                state <= SLEEP;
                                sleep_count <= '0;
                                en <= 1'b0;
                                we <= 1'b0;
                            end else begin
                                state <= FINISHED;
                                en <= 1'b0;
                                done <= 1'b1;
                            end
                        end
                    end
                end

                SLEEP: begin
                    if (sleep_count == SLEEP_WIDTH'(SLEEP_TICKS - 1)) begin
                        state <= READ;
                        tick <= '0;
                        en <= 1'b1;
                    end else begin
                        sleep_count <= sleep_count + 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
