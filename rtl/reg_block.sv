// ============================================================================
// reg_block.sv : control and status registers
// ============================================================================
module reg_block (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    input  logic        lock,
    input  logic        loss_of_lock,
    input  logic        acq_fail,
    input  logic        cal_fail,
    input  logic        rev_fail,
    input  logic        rev,
    input  logic        closed_late,
    input  logic        monitor_busy,
    input  logic        monitor_done,
    input  logic        monitor_fail,
    input  logic [1:0]  restarts,
    input  logic [3:0]  state,
    input  logic [3:0]  band,
    input  logic [3:0]  searched_band,
    input  logic [7:0]  final_error,
    input  logic [2:0]  search_phase,
    input  logic [9:0]  count,
    input  logic [11:0] near_total,
    input  logic [11:0] far_total,
    input  logic [127:0] deviations,

    output logic        force_enable,
    output logic [3:0]  force_code,
    output logic        monitor_start,
    output logic        clear_loss,
    output logic        recalibrate
);

    localparam logic [4:0] STATUS   = 5'h00;
    localparam logic [4:0] BAND     = 5'h01;
    localparam logic [4:0] FORCE    = 5'h02;
    localparam logic [4:0] COMMAND  = 5'h03;
    localparam logic [4:0] MON_NEAR = 5'h04;
    localparam logic [4:0] MON_FAR  = 5'h05;
    localparam logic [4:0] COUNT    = 5'h06;
    localparam logic [4:0] CONTROL  = 5'h07;
    localparam logic [4:0] MON_DEV  = 5'h08;

    // writes
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            force_enable  <= 1'b0;
            force_code    <= '0;
            monitor_start <= 1'b0;
            clear_loss    <= 1'b0;
            recalibrate   <= 1'b0;
        end else begin
            monitor_start <= 1'b0;
            clear_loss    <= 1'b0;

            if (reg_we) begin
                case (reg_addr)
                    FORCE: begin
                        force_enable <= reg_wdata[0];
                        force_code   <= reg_wdata[7:4];
                    end
                    COMMAND: begin
                        monitor_start <= reg_wdata[0];
                        clear_loss    <= reg_wdata[1];
                    end
                    CONTROL: recalibrate <= reg_wdata[0];
                    default: ;
                endcase
            end
        end
    end

    // reads, one cycle after the address
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            if (reg_addr[4:3] == MON_DEV[4:3])
                reg_rdata <= deviations[reg_addr[2:0]*16 +: 16];
            else begin
                case (reg_addr)
                    STATUS:   reg_rdata <= {state, acq_fail, closed_late, restarts, rev, monitor_fail, monitor_done,
                                            monitor_busy, rev_fail, cal_fail, loss_of_lock, lock};
                    BAND:     reg_rdata <= {final_error, searched_band, band};
                    FORCE:    reg_rdata <= {8'b0, force_code, 3'b0, force_enable};
                    MON_NEAR: reg_rdata <= {4'b0, near_total};
                    MON_FAR:  reg_rdata <= {4'b0, far_total};
                    COUNT:    reg_rdata <= {1'b0, search_phase, 2'b0, count};
                    CONTROL:  reg_rdata <= {15'b0, recalibrate};
                    default:  reg_rdata <= '0;
                endcase
            end
        end
    end

endmodule
