// ============================================================================
// sequencer.sv : start-up, order check and loop closing
// ============================================================================
module sequencer #(
    parameter int BIAS_WAIT    = 64,
    parameter int START_WAIT   = 20,
    parameter int RUN_MINIMUM  = 12,
    parameter int START_TRIES  = 4,
    parameter int RESTART_LOW  = 4,
    parameter int RESTARTS     = 2,
    parameter int PRECHARGE    = 160,
    parameter int BAND_WAIT    = 20
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       rev,

    output logic       count_start,
    input  logic       count_done,
    input  logic       count_fail,
    input  logic [9:0] count_value,

    output logic       search_start,
    input  logic       search_done,
    input  logic       search_fail,

    output logic [3:0] state,
    output logic       hold,
    output logic       cp_en,
    output logic       osc_en,
    output logic       searching,
    output logic       closed,
    output logic       cal_fail,
    output logic       rev_fail,
    output logic [1:0] restarts
);

    localparam logic [3:0] BIAS       = 4'd0;
    localparam logic [3:0] START      = 4'd1;
    localparam logic [3:0] RUN_CHECK  = 4'd2;
    localparam logic [3:0] RESTART    = 4'd3;
    localparam logic [3:0] SETTLE     = 4'd4;
    localparam logic [3:0] SEARCH     = 4'd5;
    localparam logic [3:0] CLOSE_WAIT = 4'd6;
    localparam logic [3:0] CLOSED     = 4'd7;
    localparam logic [3:0] CAL_FAIL   = 4'd8;
    localparam logic [3:0] REV_FAIL   = 4'd9;

    logic       rev_sync;
    logic [7:0] timer;
    logic [7:0] uptime;
    logic [2:0] tries;

    sync2 u_rev (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (rev),
        .q     (rev_sync)
    );

    assign searching = (state == SEARCH);
    assign closed    = (state == CLOSED);
    assign cal_fail  = (state == CAL_FAIL);
    assign rev_fail  = (state == REV_FAIL);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= BIAS;
            timer        <= 8'(BIAS_WAIT);
            uptime       <= '0;
            tries        <= '0;
            restarts     <= '0;
            hold         <= 1'b1;
            cp_en        <= 1'b0;
            osc_en       <= 1'b0;
            count_start  <= 1'b0;
            search_start <= 1'b0;
        end else begin
            count_start  <= 1'b0;
            search_start <= 1'b0;

            if (uptime != 8'hff)
                uptime <= uptime + 1'b1;

            if (timer != 8'd0)
                timer <= timer - 1'b1;

            case (state)
                BIAS: begin
                    if (timer == 8'd1) begin
                        osc_en <= 1'b1;
                        timer  <= 8'(START_WAIT);
                        state  <= START;
                    end
                end

                // ring start, then a short count to see div_clk running
                START: begin
                    if (timer == 8'd1) begin
                        count_start <= 1'b1;
                        state       <= RUN_CHECK;
                    end
                end

                RUN_CHECK: begin
                    if (count_done && count_value >= 10'(RUN_MINIMUM)) begin
                        // order_det is read only once the ring is seen running
                        if (!rev_sync) begin
                            state <= SETTLE;
                        end else if (restarts == 2'(RESTARTS)) begin
                            state <= REV_FAIL;
                        end else begin
                            restarts <= restarts + 1'b1;
                            osc_en   <= 1'b0;
                            timer    <= 8'(RESTART_LOW);
                            state    <= RESTART;
                        end
                    end else if (count_done || count_fail) begin
                        if (tries == 3'(START_TRIES - 1)) begin
                            state <= CAL_FAIL;
                        end else begin
                            tries <= tries + 1'b1;
                            timer <= 8'(START_WAIT);
                            state <= START;
                        end
                    end
                end

                // osc_en low long enough for the tank to decay, so the ring starts from rest
                RESTART: begin
                    if (timer == 8'd1) begin
                        osc_en <= 1'b1;
                        tries  <= '0;
                        timer  <= 8'(START_WAIT);
                        state  <= START;
                    end
                end

                // C1 precharge through the hold switches, counted from reset
                SETTLE: begin
                    if (uptime >= 8'(PRECHARGE)) begin
                        search_start <= 1'b1;
                        state        <= SEARCH;
                    end
                end

                SEARCH: begin
                    if (search_fail) begin
                        state <= CAL_FAIL;
                    end else if (search_done) begin
                        timer <= 8'(BAND_WAIT);
                        state <= CLOSE_WAIT;
                    end
                end

                CLOSE_WAIT: begin
                    if (timer == 8'd1) begin
                        hold  <= 1'b0;
                        cp_en <= 1'b1;
                        state <= CLOSED;
                    end
                end

                CLOSED, CAL_FAIL, REV_FAIL: ;

                default: state <= CAL_FAIL;
            endcase
        end
    end

endmodule
