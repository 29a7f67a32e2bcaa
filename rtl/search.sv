module search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        presc,
    input  logic [10:0] target,
    output logic [4:0]  code,
    output logic        done,
    output logic        error
);

    localparam logic [8:0] SETTLE_CYCLES = 9'd8;
    localparam logic [8:0] GATE_CYCLES = 9'd256;
    localparam logic [8:0] ACK_CYCLES = 9'd16;
    localparam logic [10:0] FULL = 11'd2047;

    logic gate;

    // prescaler domain

    logic gate_meta;
    logic gate_sync;
    logic ack;
    logic [10:0] count;

    // The gate is low through reset and for the settle time after it, so every
    // flop here reloads its reset value at the first presc edges and the reset
    // release needs no synchroniser of its own.
    always_ff @(posedge presc or negedge rst_n)
        if (!rst_n) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
            ack <= 1'b0;
            count <= '0;
        end else begin
            gate_meta <= gate;
            gate_sync <= gate_meta;
            ack <= gate_sync;
            if (gate_sync && !ack)
                count <= 11'd1;
            else if (gate_sync && count != FULL)
                count <= count + 11'd1;
        end

    // acknowledge synchroniser

    logic ack_meta;
    logic ack_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
        end else begin
            ack_meta <= ack;
            ack_sync <= ack_meta;
        end

    // search sequence

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, ACKNOWLEDGE, NEIGHBOUR, DECIDE} state_t;

    state_t state;
    logic [8:0] timer;
    logic [2:0] bit_index;
    logic [4:0] best;
    logic [10:0] count_low;
    logic [10:0] count_high;
    logic sixth;
    logic taken;
    logic start_last;

    logic kept;
    logic [4:0] next_best;
    logic [10:0] error_low;
    logic [10:0] error_high;

    assign kept = count >= target;
    assign next_best = kept ? code : best;
    assign error_low = count_low >= target ? count_low - target : target - count_low;
    assign error_high = count_high >= target ? count_high - target : target - count_high;

    // A search begins on a rising edge of start, and a start edge during a
    // search is ignored. While a search runs, code drives the bank with the
    // trial code. Done and error hold until the next search or reset, and
    // after a failed search code keeps the code whose gate failed.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            bit_index <= '0;
            best <= '0;
            count_low <= '0;
            count_high <= '0;
            sixth <= 1'b0;
            taken <= 1'b0;
            start_last <= 1'b0;
            gate <= 1'b0;
            code <= '0;
            done <= 1'b0;
            error <= 1'b0;
        end else begin
            start_last <= start;
            case (state)
                IDLE:
                    if (start && !start_last) begin
                        best <= '0;
                        bit_index <= 3'd4;
                        code <= 5'b10000;
                        sixth <= 1'b0;
                        done <= 1'b0;
                        error <= 1'b0;
                        timer <= '0;
                        state <= SETTLE;
                    end

                SETTLE:
                    if (timer == SETTLE_CYCLES - 9'd1) begin
                        timer <= '0;
                        gate <= 1'b1;
                        taken <= 1'b0;
                        state <= COUNT;
                    end else
                        timer <= timer + 9'd1;

                COUNT: begin
                    if (ack_sync)
                        taken <= 1'b1;
                    if (timer == GATE_CYCLES - 9'd1) begin
                        timer <= '0;
                        gate <= 1'b0;
                        state <= ACKNOWLEDGE;
                    end else
                        timer <= timer + 9'd1;
                end

                // The count is read when ack falls, because the prescaler domain holds it
                // from then until the next gate. A gate whose ack never rose is not read,
                // so a prescaler that stopped before the gate cannot pass off an old count.
                ACKNOWLEDGE:
                    if (taken && !ack_sync) begin
                        timer <= '0;
                        if (count == '0 || count == FULL) begin
                            done <= 1'b1;
                            error <= 1'b1;
                            state <= IDLE;
                        end else if (sixth) begin
                            if (code == best)
                                count_low <= count;
                            else
                                count_high <= count;
                            state <= DECIDE;
                        end else begin
                            best <= next_best;
                            if (kept)
                                count_low <= count;
                            else
                                count_high <= count;
                            if (bit_index == '0)
                                state <= NEIGHBOUR;
                            else begin
                                bit_index <= bit_index - 3'd1;
                                code <= next_best | (5'b00001 << (bit_index - 3'd1));
                                state <= SETTLE;
                            end
                        end
                    end else if (timer == ACK_CYCLES - 9'd1) begin
                        timer <= '0;
                        done <= 1'b1;
                        error <= 1'b1;
                        state <= IDLE;
                    end else
                        timer <= timer + 9'd1;

                // Code 31 has no upper neighbour, so it is taken without a sixth gate.
                // Code 0 is counted last because no trial reaches it.
                NEIGHBOUR:
                    if (best == 5'd31) begin
                        code <= best;
                        done <= 1'b1;
                        state <= IDLE;
                    end else if (best == '0 || best[0]) begin
                        sixth <= 1'b1;
                        code <= best == '0 ? 5'd0 : best + 5'd1;
                        state <= SETTLE;
                    end else
                        state <= DECIDE;

                DECIDE: begin
                    code <= error_high < error_low ? best + 5'd1 : best;
                    done <= 1'b1;
                    state <= IDLE;
                end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
