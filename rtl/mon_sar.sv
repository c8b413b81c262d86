// ============================================================================
// mon_sar.sv : spacing monitor reads, 8-bit successive approximation
// ============================================================================
module mon_sar #(
    parameter int SETTLE_CYCLES = 24,
    parameter int BIT_CYCLES    = 4
) (
    input  logic          ref_clk,
    input  logic          rst_n,
    input  logic          start,
    input  logic          abort,
    input  logic          mon_q,

    output logic [2:0]    mon_sel,
    output logic          mon_far,
    output logic          mon_swap,
    output logic [7:0]    mon_dac,
    output logic          mon_en,

    output logic          busy,
    output logic          reads_done,
    output logic [71:0]   near_sums,
    output logic [11:0]   near_total,
    output logic [11:0]   far_total
);

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] BIT    = 2'd2;

    logic [1:0] state;
    logic [4:0] read_index;
    logic [4:0] timer;
    logic [2:0] bit_index;
    logic       q_sync;
    logic [7:0] trial;
    logic [7:0] decided;
    logic [2:0] pair;
    logic [8:0] pair_sum;
    logic [4:0] next_index;

    // the comparator decision can land close to the clock edge
    sync2 u_q (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (mon_q),
        .q     (q_sync)
    );

    assign busy     = (state != IDLE);
    assign trial    = 8'h80 >> bit_index;
    assign decided  = q_sync ? mon_dac : (mon_dac & ~trial);
    assign pair     = read_index[4:2];
    assign pair_sum = near_sums[pair*9 +: 9];

    // reads go pair by pair: near, near swapped, far, far swapped
    assign next_index = read_index + 1'b1;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            read_index <= '0;
            timer      <= '0;
            bit_index  <= '0;
            mon_sel    <= '0;
            mon_far    <= 1'b0;
            mon_swap   <= 1'b0;
            mon_dac    <= '0;
            mon_en     <= 1'b0;
            reads_done <= 1'b0;
            near_sums  <= '0;
            near_total <= '0;
            far_total  <= '0;
        end else begin
            reads_done <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        read_index <= '0;
                        near_sums  <= '0;
                        near_total <= '0;
                        far_total  <= '0;
                        mon_sel    <= '0;
                        mon_far    <= 1'b0;
                        mon_swap   <= 1'b0;
                        mon_dac    <= '0;
                        mon_en     <= 1'b1;
                        timer      <= 5'(SETTLE_CYCLES);
                        state      <= SETTLE;
                    end
                end

                // XOR average settles after every mux or swap change
                SETTLE: begin
                    timer <= timer - 1'b1;
                    if (timer == 5'd1) begin
                        bit_index <= '0;
                        mon_dac   <= 8'h80;
                        timer     <= 5'(BIT_CYCLES);
                        state     <= BIT;
                    end
                end

                // comparator clocked one cycle after the DAC, then synchronised
                BIT: begin
                    timer <= timer - 1'b1;
                    if (timer == 5'd1) begin
                        if (bit_index != 3'd7) begin
                            bit_index <= bit_index + 1'b1;
                            mon_dac   <= decided | (trial >> 1);
                            timer     <= 5'(BIT_CYCLES);
                        end else begin
                            if (mon_far)
                                far_total <= far_total + decided;
                            else begin
                                near_total <= near_total + decided;
                                near_sums[pair*9 +: 9] <= pair_sum + decided;
                            end

                            mon_dac <= '0;
                            if (read_index == 5'd31) begin
                                reads_done <= 1'b1;
                                mon_en     <= 1'b0;
                                mon_sel    <= '0;
                                mon_far    <= 1'b0;
                                mon_swap   <= 1'b0;
                                state      <= IDLE;
                            end else begin
                                read_index <= next_index;
                                mon_sel    <= next_index[4:2];
                                mon_far    <= next_index[1];
                                mon_swap   <= next_index[0];
                                timer      <= 5'(SETTLE_CYCLES);
                                state      <= SETTLE;
                            end
                        end
                    end
                end

                default: state <= IDLE;
            endcase

            // reading dropped on loss of lock or a reversal
            if (abort) begin
                state      <= IDLE;
                reads_done <= 1'b0;
                mon_en     <= 1'b0;
                mon_sel    <= '0;
                mon_far    <= 1'b0;
                mon_swap   <= 1'b0;
                mon_dac    <= '0;
            end
        end
    end

endmodule
