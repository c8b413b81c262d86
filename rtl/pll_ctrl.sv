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
    logic       closed;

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

    sequencer u_sequencer (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .rev          (rev),
        .count_start  (sequencer_count_start),
        .count_done   (count_done),
        .count_fail   (count_fail),
        .count_value  (count_value),
        .search_start (search_start),
        .search_done  (search_done),
        .search_fail  (search_fail),
        .state        (state),
        .hold         (hold),
        .cp_en        (cp_en),
        .osc_en       (osc_en),
        .searching    (searching),
        .closed       (closed),
        .cal_fail     (cal_fail),
        .rev_fail     (rev_fail),
        .restarts     (restarts)
    );

    band_search u_search (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .start        (search_start),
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

    // forced code takes effect at once, in any state
    assign band = force_enable ? force_code : searched_band;

    // ------------------------------------------------------------------------
    // lock detection
    // ------------------------------------------------------------------------
    logic lock;
    logic loss_of_lock;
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
        .lock         (lock),
        .loss_of_lock (loss_of_lock)
    );

    // ------------------------------------------------------------------------
    // spacing monitor
    // ------------------------------------------------------------------------
    logic          monitor_start;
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

    mon_sar u_sar (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .start      (monitor_start && !arithmetic_busy),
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
        .fail       (monitor_fail),
        .deviations (deviations)
    );

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            monitor_done <= 1'b0;
        else if (monitor_start && !reads_busy && !arithmetic_busy)
            monitor_done <= 1'b0;
        else if (arithmetic_done)
            monitor_done <= 1'b1;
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
        .cal_fail      (cal_fail),
        .rev_fail      (rev_fail),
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
        .clear_loss    (clear_loss)
    );

endmodule
