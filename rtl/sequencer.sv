// ============================================================================
// sequencer.sv : start-up, order guard and loop closing
// ============================================================================
module sequencer #(
    parameter int BIAS_WAIT    = 64,
    parameter int START_WAIT   = 20,
    parameter int RUN_MINIMUM  = 12,
    parameter int START_TRIES  = 4,
    parameter int RESTART_LOW  = 4,
    parameter int RESTARTS     = 2,
    parameter int PRECHARGE    = 160,
    parameter int HOLD_SETTLE  = 48,
    parameter int BAND_WAIT    = 20,
    parameter int ALIGN_LIMIT  = 150,
    parameter int REV_CYCLES   = 4
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       rev,
    input  logic       inwin_sync,
    input  logic       lost,
    input  logic       recalibrate,
    input  logic       walk_widen,

    output logic       count_start,
    input  logic       count_busy,
    input  logic       count_done,
    input  logic       count_fail,
    input  logic [9:0] count_value,

    output logic       search_start,
    output logic       search_abort,
    input  logic       search_done,
    input  logic       search_fail,

    output logic [3:0] state,
    output logic       bias_en,
    output logic       hold,
    output logic       cp_en,
    output logic       osc_en,
    output logic       searching,
    output logic       walking,
    output logic       walk_wide,
    output logic       closed,
    output logic       cal_fail,
    output logic       rev_fail,
    output logic [1:0] restarts,
    output logic       rev_seen,
    output logic       closed_late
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
    localparam logic [3:0] ALIGN      = 4'd10;

    logic       rev_sync;
    logic [7:0] timer;
    logic [7:0] uptime;
    logic [2:0] tries;
    logic [2:0] rev_run;
    logic       watching;
    logic       reversal;

    sync2 u_rev (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (rev),
        .q     (rev_sync)
    );

    assign searching = (state == SEARCH);
    assign walking   = (state == CLOSE_WAIT) || (state == ALIGN);
    assign closed    = (state == CLOSED);
    assign cal_fail  = (state == CAL_FAIL);
    assign rev_fail  = (state == REV_FAIL);

    // order guard, armed once the run check has seen the ring running
    assign watching = (state == SETTLE) || (state == SEARCH) || (state == CLOSE_WAIT) ||
                      (state == ALIGN) || (state == CLOSED);
    assign reversal = watching && rev_sync && (rev_run == 3'(REV_CYCLES - 1));
    assign rev_seen = rev_sync && (watching || state == REV_FAIL);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= BIAS;
            timer        <= 8'(BIAS_WAIT);
            uptime       <= '0;
            tries        <= '0;
            restarts     <= '0;
            rev_run      <= '0;
            bias_en      <= 1'b0;
            hold         <= 1'b1;
            cp_en        <= 1'b0;
            osc_en       <= 1'b0;
            closed_late  <= 1'b0;
            walk_wide    <= 1'b0;
            count_start  <= 1'b0;
            search_start <= 1'b0;
            search_abort <= 1'b0;
        end else begin
            count_start  <= 1'b0;
            search_start <= 1'b0;
            search_abort <= 1'b0;
            bias_en      <= 1'b1;

            // the bias wait and the C1 precharge count from bias_en high
            if (bias_en && uptime != 8'hff)
                uptime <= uptime + 1'b1;

            if (bias_en && timer != 8'd0)
                timer <= timer - 1'b1;

            if (!watching || !rev_sync)
                rev_run <= '0;
            else if (rev_run != 3'(REV_CYCLES - 1))
                rev_run <= rev_run + 1'b1;

            if (reversal) begin
                // loop opened at once, ring restarted from rest on the same count
                hold         <= 1'b1;
                cp_en        <= 1'b0;
                search_abort <= 1'b1;
                if (restarts == 2'(RESTARTS)) begin
                    state <= REV_FAIL;
                end else begin
                    restarts <= restarts + 1'b1;
                    osc_en   <= 1'b0;
                    timer    <= 8'(RESTART_LOW);
                    state    <= RESTART;
                end
            end else begin
                case (state)
                    BIAS: begin
                        if (timer == 8'd1) begin
                            osc_en <= 1'b1;
                            timer  <= 8'(START_WAIT);
                            state  <= START;
                        end
                    end

                    // ring start, then a short count to see div_clk running; a count
                    // left over from an aborted search must end first
                    START: begin
                        if (timer <= 8'd1 && !count_busy) begin
                            count_start <= 1'b1;
                            state       <= RUN_CHECK;
                        end
                    end

                    RUN_CHECK: begin
                        if (count_done && count_value >= 10'(RUN_MINIMUM)) begin
                            // order_det is read only once the ring is seen running
                            if (!rev_sync) begin
                                timer <= 8'(HOLD_SETTLE);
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

                    // C1 precharge from bias_en, and the hold settled after the ring
                    // is seen running, which also covers a bias slower than its wait;
                    // after a loss of lock the drift count still running must end
                    // first, or the search would read its 256-cycle count as its own
                    SETTLE: begin
                        if (timer == 8'd0 && uptime >= 8'(PRECHARGE) && !count_busy) begin
                            search_start <= 1'b1;
                            state        <= SEARCH;
                        end
                    end

                    SEARCH: begin
                        if (search_fail) begin
                            state <= CAL_FAIL;
                        end else if (search_done) begin
                            timer     <= 8'(BAND_WAIT);
                            walk_wide <= 1'b0;
                            state     <= CLOSE_WAIT;
                        end
                    end

                    // the walk band settles before inwin is trusted
                    CLOSE_WAIT: begin
                        if (timer == 8'd1) begin
                            timer <= 8'(ALIGN_LIMIT);
                            state <= ALIGN;
                        end
                    end

                    // Close when div's edge passes the reference's, so the first pump
                    // pulses are short. The neighbour band makes div slip by about a
                    // band step, so the wait is short, but it is bounded all the same
                    // and a late closing is flagged. After a final count of 0 the
                    // first timeout starts a second walk, two bands away.
                    ALIGN: begin
                        if (inwin_sync || (timer == 8'd1 && (walk_wide || !walk_widen))) begin
                            hold        <= 1'b0;
                            cp_en       <= 1'b1;
                            closed_late <= !inwin_sync;
                            state       <= CLOSED;
                        end else if (timer == 8'd1) begin
                            walk_wide <= 1'b1;
                            timer     <= 8'(BAND_WAIT);
                            state     <= CLOSE_WAIT;
                        end
                    end

                    // left on a loss of lock with recalibrate set; the acquisition
                    // limit and a failed drift count are losses of lock as well
                    CLOSED: begin
                        if (lost && recalibrate) begin
                            hold  <= 1'b1;
                            cp_en <= 1'b0;
                            timer <= 8'(HOLD_SETTLE);
                            state <= SETTLE;
                        end
                    end

                    CAL_FAIL, REV_FAIL: ;

                    default: state <= CAL_FAIL;
                endcase
            end
        end
    end

endmodule
