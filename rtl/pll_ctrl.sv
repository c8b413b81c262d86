// ============================================================================
// pll_ctrl.sv : loop control logic, reference domain
// ============================================================================
module pll_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        rev,
    input  logic        inwin,
    input  logic        mon_q,

    output logic [3:0]  band,
    output logic        bias_en,
    output logic        hold,
    output logic        cp_en,
    output logic        osc_en,
    output logic [2:0]  mon_sel,
    output logic        mon_far,
    output logic        mon_swap,
    output logic [7:0]  mon_dac,
    output logic        mon_en,

    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata
);

    // ------------------------------------------------------------------------
    // shared frequency counter
    // ------------------------------------------------------------------------
    logic       count_start;
    logic [8:0] count_gate;
    logic       count_busy;
    logic       count_done;
    logic       count_fail;
    logic [9:0] count_value;

    logic       sequencer_count_start;
    logic       search_count_start;
    logic [8:0] search_count_gate;
    logic       lock_count_start;

    logic [3:0] state;
    logic       searching;
    logic       walking;
    logic       walk_wide;
    logic       zero_reading;
    logic       closed;
    logic       inwin_sync;
    logic       lost;
    logic       recalibrate;

    // one client at a time, chosen by the sequencer state
    assign count_start = sequencer_count_start | search_count_start | lock_count_start;
    assign count_gate  = closed ? 9'd256 : searching ? search_count_gate : 9'd16;

    freq_count u_count (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .div_clk     (div_clk),
        .start       (count_start),
        .gate_cycles (count_gate),
        .busy        (count_busy),
        .done        (count_done),
        .fail        (count_fail),
        .count       (count_value)
    );

    // ------------------------------------------------------------------------
    // start-up, search and closing
    // ------------------------------------------------------------------------
    logic        search_start;
    logic        search_abort;
    logic        search_done;
    logic        search_fail;
    logic        cal_fail;
    logic        rev_fail;
    logic [1:0]  restarts;
    logic        force_enable;
    logic [3:0]  force_code;
    logic [3:0]  searched_band;
    logic [2:0]  search_phase;
    logic [7:0]  final_error;
    logic        rev_seen;
    logic        closed_late;
    logic        pump_enable;

    sequencer u_sequencer (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .rev          (rev),
        .inwin_sync   (inwin_sync),
        .lost         (lost),
        .recalibrate  (recalibrate),
        .walk_widen   (zero_reading),
        .count_start  (sequencer_count_start),
        .count_busy   (count_busy),
        .count_done   (count_done),
        .count_fail   (count_fail),
        .count_value  (count_value),
        .search_start (search_start),
        .search_abort (search_abort),
        .search_done  (search_done),
        .search_fail  (search_fail),
        .state        (state),
        .bias_en      (bias_en),
        .hold         (hold),
        .cp_en        (pump_enable),
        .osc_en       (osc_en),
        .searching    (searching),
        .walking      (walking),
        .walk_wide    (walk_wide),
        .closed       (closed),
        .cal_fail     (cal_fail),
        .rev_fail     (rev_fail),
        .restarts     (restarts),
        .rev_seen     (rev_seen),
        .closed_late  (closed_late)
    );

    band_search u_search (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .start        (search_start),
        .abort        (search_abort),
        .force_enable (force_enable),
        .force_code   (force_code),
        .count_start  (search_count_start),
        .count_gate   (search_count_gate),
        .count_done   (count_done),
        .count_fail   (count_fail),
        .count_value  (count_value),
        .band         (searched_band),
        .done         (search_done),
        .fail         (search_fail),
        .phase        (search_phase),
        .final_error  (final_error)
    );

    // The pfd is released halfway between reference edges, so that its first
    // pulse is the phase error at closing, whatever its sign. Released on the
    // reference edge, a divider edge just after it would start a down pulse
    // of nearly a whole period.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            cp_en <= 1'b0;
        else
            cp_en <= pump_enable;
    end

    // Before closing, div slips against the reference on the neighbour band
    // on the side that the final count points to, so alignment comes within
    // a band step's slip, and the searched band returns as the loop closes.
    // A final count of 0 leaves the error's sign unknown, so that band may lie
    // within a count of the target. When its walk times out, a second walk
    // goes two bands, inward at either end. Two bands from the start would
    // slip up to 6.6 counts a cycle and close up to 0.8 ns off, because
    // inwin reaches the sequencer three cycles after the edge it measured.
    logic [3:0] walk_band;
    logic       walk_up;

    assign zero_reading = (final_error == 8'sd0);
    assign walk_up      = (zero_reading && walk_wide) ? (searched_band < 4'd14) :
                          (searched_band == 4'd0) || (!final_error[7] && searched_band != 4'd15);

    always_comb begin
        if (zero_reading && walk_wide)
            walk_band = walk_up ? searched_band + 4'd2 : searched_band - 4'd2;
        else
            walk_band = walk_up ? searched_band + 4'd1 : searched_band - 4'd1;
    end

    // forced code takes effect at once, in any state
    assign band = force_enable ? force_code : walking ? walk_band : searched_band;

    // ------------------------------------------------------------------------
    // lock detection
    // ------------------------------------------------------------------------
    logic lock;
    logic loss_of_lock;
    logic acq_fail;
    logic clear_loss;

    lock_detect u_lock (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .enable       (closed),
        .inwin        (inwin),
        .clear_loss   (clear_loss),
        .count_start  (lock_count_start),
        .count_done   (count_done),
        .count_fail   (count_fail),
        .count_value  (count_value),
        .inwin_sync   (inwin_sync),
        .lock         (lock),
        .loss_of_lock (loss_of_lock),
        .acq_fail     (acq_fail),
        .lost         (lost)
    );

    // ------------------------------------------------------------------------
    // spacing monitor
    // ------------------------------------------------------------------------
    logic          monitor_start;
    logic          monitor_allowed;
    logic          monitor_idle;
    logic          monitor_accept;
    logic          monitor_refuse;
    logic          monitor_abort;
    logic          monitor_refused;
    logic          arithmetic_fail;
    logic          reads_busy;
    logic          reads_done;
    logic [71:0]   near_sums;
    logic [11:0]   near_total;
    logic [11:0]   far_total;
    logic          arithmetic_busy;
    logic          arithmetic_done;
    logic          monitor_fail;
    logic          monitor_done;
    logic [127:0]  deviations;

    // a reading needs lock and the wanted mode from its start to its end
    assign monitor_allowed = lock && !rev_seen;
    assign monitor_idle    = !reads_busy && !arithmetic_busy;
    assign monitor_accept  = monitor_start && monitor_idle && monitor_allowed;
    assign monitor_refuse  = monitor_start && monitor_idle && !monitor_allowed;
    assign monitor_abort   = !monitor_idle && !monitor_allowed;
    assign monitor_fail    = arithmetic_fail || monitor_refused;

    mon_sar u_sar (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .start      (monitor_accept),
        .abort      (monitor_abort),
        .mon_q      (mon_q),
        .mon_sel    (mon_sel),
        .mon_far    (mon_far),
        .mon_swap   (mon_swap),
        .mon_dac    (mon_dac),
        .mon_en     (mon_en),
        .busy       (reads_busy),
        .reads_done (reads_done),
        .near_sums  (near_sums),
        .near_total (near_total),
        .far_total  (far_total)
    );

    mon_dev u_dev (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .start      (reads_done),
        .near_sums  (near_sums),
        .near_total (near_total),
        .far_total  (far_total),
        .busy       (arithmetic_busy),
        .done       (arithmetic_done),
        .fail       (arithmetic_fail),
        .deviations (deviations)
    );

    // A refused or dropped reading ends at once with monitor_fail. One that
    // loses lock in its arithmetic runs to the end, flagged as failed.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            monitor_done    <= 1'b0;
            monitor_refused <= 1'b0;
        end else if (monitor_accept) begin
            monitor_done    <= 1'b0;
            monitor_refused <= 1'b0;
        end else if (monitor_refuse || monitor_abort) begin
            monitor_done    <= monitor_refuse || reads_busy || monitor_done;
            monitor_refused <= 1'b1;
        end else if (arithmetic_done) begin
            monitor_done <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // register port
    // ------------------------------------------------------------------------
    reg_block u_registers (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_rdata     (reg_rdata),
        .lock          (lock),
        .loss_of_lock  (loss_of_lock),
        .acq_fail      (acq_fail),
        .cal_fail      (cal_fail),
        .rev_fail      (rev_fail),
        .rev           (rev_seen),
        .closed_late   (closed_late),
        .monitor_busy  (reads_busy || arithmetic_busy),
        .monitor_done  (monitor_done),
        .monitor_fail  (monitor_fail),
        .restarts      (restarts),
        .state         (state),
        .band          (band),
        .searched_band (searched_band),
        .final_error   (final_error),
        .search_phase  (search_phase),
        .count         (count_value),
        .near_total    (near_total),
        .far_total     (far_total),
        .deviations    (deviations),
        .force_enable  (force_enable),
        .force_code    (force_code),
        .monitor_start (monitor_start),
        .clear_loss    (clear_loss),
        .recalibrate   (recalibrate)
    );

endmodule
