// ============================================================================
// lock_detect.sv : lock and loss of lock from inwin and drift
// ============================================================================
module lock_detect #(
    parameter int LOCK_CYCLES  = 64,
    parameter int LOSS_CYCLES  = 4,
    parameter int DRIFT_LIMIT  = 2,
    parameter int ACQ_LIMIT    = 512
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       inwin,
    input  logic       clear_loss,

    output logic       count_start,
    input  logic       count_done,
    input  logic       count_fail,
    input  logic [9:0] count_value,

    output logic       inwin_sync,
    output logic       lock,
    output logic       loss_of_lock,
    output logic       acq_fail,
    output logic       lost
);

    localparam int ACQ_WIDTH = $clog2(ACQ_LIMIT + 1);

    logic [6:0] high_run;
    logic [2:0] low_run;
    logic       pending;
    logic       window_locked;
    logic       drifted;
    logic [ACQ_WIDTH-1:0] acq_run;
    logic       acq_expired;

    sync2 u_inwin (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (inwin),
        .q     (inwin_sync)
    );

    // div minus ref over a 256-cycle gate, one count of gating uncertainty allowed
    assign drifted = (count_value >= 10'(256 + DRIFT_LIMIT)) || (count_value <= 10'(256 - DRIFT_LIMIT));

    // A closed loop that has not declared lock within ACQ_LIMIT cycles, and a
    // failed drift count whether or not lock was declared, count as a loss of
    // lock too. The acquisition limit fires once per run of lock low.
    assign acq_expired = enable && !lock && (acq_run == ACQ_WIDTH'(ACQ_LIMIT - 1));

    assign lost = (lock && ((!inwin_sync && low_run == 3'(LOSS_CYCLES - 1)) ||
                            (count_done && window_locked && drifted))) ||
                  (enable && count_fail) ||
                  acq_expired;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            high_run      <= '0;
            low_run       <= '0;
            lock          <= 1'b0;
            loss_of_lock  <= 1'b0;
            acq_fail      <= 1'b0;
            acq_run       <= '0;
            pending       <= 1'b0;
            window_locked <= 1'b0;
            count_start   <= 1'b0;
        end else begin
            count_start <= 1'b0;

            // consecutive runs of inwin
            if (!enable || !inwin_sync)
                high_run <= '0;
            else if (high_run != 7'(LOCK_CYCLES))
                high_run <= high_run + 1'b1;

            if (!enable || inwin_sync)
                low_run <= '0;
            else if (low_run != 3'(LOSS_CYCLES - 1))
                low_run <= low_run + 1'b1;

            if (!enable) begin
                lock <= 1'b0;
            end else if (lost) begin
                lock     <= 1'b0;
                high_run <= '0;
            end else if (inwin_sync && high_run == 7'(LOCK_CYCLES - 1)) begin
                lock <= 1'b1;
            end

            // reference cycles closed with lock low, held at the limit
            if (!enable || lock)
                acq_run <= '0;
            else if (acq_run != ACQ_WIDTH'(ACQ_LIMIT))
                acq_run <= acq_run + 1'b1;

            if (lost)
                loss_of_lock <= 1'b1;
            else if (clear_loss)
                loss_of_lock <= 1'b0;

            if (acq_expired)
                acq_fail <= 1'b1;
            else if (clear_loss)
                acq_fail <= 1'b0;

            // drift counts run back to back while the loop is closed; only a
            // gate that was locked from its start is judged
            if (enable && !pending) begin
                count_start   <= 1'b1;
                pending       <= 1'b1;
                window_locked <= lock;
            end else if (count_done || count_fail) begin
                pending <= 1'b0;
            end

            if (!lock)
                window_locked <= 1'b0;
        end
    end

endmodule
