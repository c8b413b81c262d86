// ============================================================================
// reset_tb.sv : unknown outputs of pll_ctrl after reset
// ============================================================================
`timescale 1ns / 1ps

module reset_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        div_clk = 1'b0;
    logic        div_running = 1'b0;
    logic        rev = 1'b0;
    logic        inwin = 1'b0;
    logic        mon_q = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;

    logic [3:0]  band;
    logic        hold;
    logic        cp_en;
    logic        osc_en;
    logic [2:0]  mon_sel;
    logic        mon_far;
    logic        mon_swap;
    logic [7:0]  mon_dac;
    logic        mon_en;
    logic [15:0] reg_rdata;

    logic [36:0] outputs;
    logic [36:0] unknown = '0;
    logic        checking = 1'b0;
    integer      count;
    integer      index;

    pll_ctrl dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .div_clk   (div_clk),
        .rev       (rev),
        .inwin     (inwin),
        .mon_q     (mon_q),
        .band      (band),
        .hold      (hold),
        .cp_en     (cp_en),
        .osc_en    (osc_en),
        .mon_sel   (mon_sel),
        .mon_far   (mon_far),
        .mon_swap  (mon_swap),
        .mon_dac   (mon_dac),
        .mon_en    (mon_en),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata)
    );

    assign outputs = {band, hold, cp_en, osc_en, mon_sel, mon_far, mon_swap, mon_dac, mon_en, reg_rdata};

    // clocks
    always #5 ref_clk = ~ref_clk;
    always #5.2 if (div_running) div_clk = ~div_clk;
    always @(posedge ref_clk) mon_q <= ~mon_q;

    // every output bit, at every edge and between them, from reset on
    always @(ref_clk or outputs) begin
        if (checking)
            for (index = 0; index < 37; index = index + 1)
                if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                    unknown[index] = 1'b1;
    end

    task automatic read_all;
        integer address;
        for (address = 0; address < 32; address = address + 1) begin
            @(negedge ref_clk) reg_addr = address[4:0];
        end
    endtask

    initial begin
        // reset asserted between clock edges, div_clk dead
        #1.0 rst_n = 1'b0;
        #0.1 checking = 1'b1;
        repeat (10) @(posedge ref_clk);
        @(negedge ref_clk) rst_n = 1'b1;
        read_all();
        repeat (400) @(posedge ref_clk);

        // reset again with div_clk running and the monitor started
        #2.3 rst_n = 1'b0;
        div_running = 1'b1;
        repeat (5) @(posedge ref_clk);
        @(negedge ref_clk) rst_n = 1'b1;
        @(negedge ref_clk) begin
            reg_addr = 5'h03;
            reg_wdata = 16'h0001;
            reg_we = 1'b1;
        end
        @(negedge ref_clk) reg_we = 1'b0;
        rev = 1'b1;
        read_all();
        repeat (600) @(posedge ref_clk);

        count = 0;
        for (index = 0; index < 37; index = index + 1)
            count = count + unknown[index];
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
