// ============================================================================
// band_search.sv : binary band search and neighbour count
// ============================================================================
module band_search #(
    parameter int BAND_WAIT = 20,
    // Three counts of 256: the nearest band can lie half a band step away (up to
    // 1.6 counts near 2.4 GHz) and the gate adds one count of uncertainty.
    parameter int WINDOW    = 3
) (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              abort,
    input  logic              force_enable,
    input  logic [3:0]        force_code,

    output logic              count_start,
    output logic [8:0]        count_gate,
    input  logic              count_done,
    input  logic              count_fail,
    input  logic [9:0]        count_value,

    output logic [3:0]        band,
    output logic              done,
    output logic              fail,
    output logic [2:0]        phase,
    output logic signed [7:0] final_error
);

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] SETTLE  = 3'd1;
    localparam logic [2:0] COUNT   = 3'd2;
    localparam logic [2:0] MEASURE = 3'd3;
    localparam logic [2:0] FINISH  = 3'd4;

    localparam logic [2:0] STEP_BIT3      = 3'd0;
    localparam logic [2:0] STEP_BIT2      = 3'd1;
    localparam logic [2:0] STEP_BIT1      = 3'd2;
    localparam logic [2:0] STEP_BIT0      = 3'd3;
    localparam logic [2:0] STEP_CHOSEN    = 3'd4;
    localparam logic [2:0] STEP_NEIGHBOUR = 3'd5;
    localparam logic [2:0] STEP_LAST      = 3'd6;

    logic [2:0]         state;
    logic [2:0]         step;
    logic [3:0]         code;
    logic [5:0]         timer;
    logic [3:0]         last_band;
    logic signed [10:0] last_error;
    logic [3:0]         chosen;
    logic signed [10:0] chosen_error;
    logic signed [10:0] error;
    logic signed [10:0] neighbour_error;
    logic [3:0]         neighbour;
    logic               neighbour_exists;
    logic               neighbour_needed;
    logic               neighbour_nearer;
    logic [10:0]        chosen_magnitude;
    logic [10:0]        neighbour_magnitude;
    logic [3:0]         kept;
    logic signed [10:0] kept_error;

    assign phase      = (state == IDLE) ? 3'd7 : step;
    assign count_gate = (step == STEP_BIT3 || step == STEP_BIT2) ? 9'd128 : 9'd256;
    assign error      = $signed({1'b0, count_value}) - $signed({2'b0, count_gate});

    // neighbour on the side that the chosen count points to
    assign neighbour        = (chosen_error < 0) ? chosen + 4'd1 : chosen - 4'd1;
    assign neighbour_exists = (chosen_error < 0) ? (chosen != 4'd15) : (chosen != 4'd0);
    assign neighbour_needed = (chosen_error != 0) && neighbour_exists;

    assign chosen_magnitude    = (chosen_error < 0) ? 11'(-chosen_error) : 11'(chosen_error);
    assign neighbour_magnitude = (neighbour_error < 0) ? 11'(-neighbour_error) : 11'(neighbour_error);
    assign neighbour_nearer    = neighbour_magnitude < chosen_magnitude;
    assign kept_error          = neighbour_nearer ? neighbour_error : chosen_error;

    // frequency rises with the code: keep the trial bit while slow
    assign kept = (error <= 0) ? band : code;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            step            <= STEP_BIT3;
            code            <= '0;
            band            <= 4'b1000;
            timer           <= '0;
            last_band       <= '0;
            last_error      <= '0;
            chosen          <= '0;
            chosen_error    <= '0;
            neighbour_error <= '0;
            count_start     <= 1'b0;
            done            <= 1'b0;
            fail            <= 1'b0;
            final_error     <= '0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        if (force_enable) begin
                            band  <= force_code;
                            done  <= 1'b1;
                        end else begin
                            code  <= '0;
                            step  <= STEP_BIT3;
                            timer <= 6'(BAND_WAIT);
                            state <= (band == 4'b1000) ? COUNT : SETTLE;
                            band  <= 4'b1000;
                        end
                    end
                end

                // hold level and tank settle after a band change
                SETTLE: begin
                    timer <= timer - 1'b1;
                    if (timer == 6'd1)
                        state <= COUNT;
                end

                COUNT: begin
                    count_start <= 1'b1;
                    state       <= MEASURE;
                end

                MEASURE: begin
                    if (count_fail) begin
                        fail  <= 1'b1;
                        state <= IDLE;
                    end else if (count_done) begin
                        timer <= 6'(BAND_WAIT);
                        case (step)
                            STEP_BIT3, STEP_BIT2, STEP_BIT1: begin
                                code <= kept;
                                step <= step + 1'b1;
                                band <= kept | (4'b0100 >> step);
                                state <= SETTLE;
                            end

                            // a kept last bit means this 256-cycle count is already
                            // the chosen band's, so only the neighbour remains to count
                            STEP_BIT0: begin
                                code       <= kept;
                                last_band  <= band;
                                last_error <= error;
                                chosen     <= kept;
                                if (kept == band) begin
                                    chosen_error <= error;
                                    step         <= STEP_NEIGHBOUR;
                                    state        <= FINISH;
                                end else begin
                                    band  <= kept;
                                    step  <= STEP_CHOSEN;
                                    state <= SETTLE;
                                end
                            end

                            STEP_CHOSEN: begin
                                chosen_error <= error;
                                step         <= STEP_NEIGHBOUR;
                                state        <= FINISH;
                            end

                            default: begin
                                neighbour_error <= error;
                                step            <= STEP_LAST;
                                state           <= FINISH;
                            end
                        endcase
                    end
                end

                // neighbour count, reused from the last search step when it was that band
                FINISH: begin
                    if (step == STEP_NEIGHBOUR) begin
                        if (!neighbour_needed) begin
                            step  <= STEP_LAST;
                            neighbour_error <= 11'sd1023;
                        end else if (neighbour == last_band) begin
                            step  <= STEP_LAST;
                            neighbour_error <= last_error;
                        end else begin
                            band  <= neighbour;
                            timer <= 6'(BAND_WAIT);
                            state <= SETTLE;
                        end
                    end else begin
                        if (neighbour_nearer)
                            chosen <= neighbour;
                        band        <= neighbour_nearer ? neighbour : chosen;
                        final_error <= (kept_error > 127)  ? 8'sd127 :
                                       (kept_error < -128) ? -8'sd128 : 8'(kept_error);
                        if (kept_error > WINDOW || kept_error < -WINDOW)
                            fail <= 1'b1;
                        else
                            done <= 1'b1;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase

            // the sequencer drops the search when the ring must restart
            if (abort) begin
                state       <= IDLE;
                count_start <= 1'b0;
                done        <= 1'b0;
                fail        <= 1'b0;
            end
        end
    end

endmodule
