// ============================================================================
// mon_dev.sv : spacing deviations from the monitor sums
// ============================================================================
module mon_dev (
    input  logic          ref_clk,
    input  logic          rst_n,
    input  logic          start,
    input  logic [71:0]   near_sums,
    input  logic [11:0]   near_total,
    input  logic [11:0]   far_total,

    output logic          busy,
    output logic          done,
    output logic          fail,
    output logic [127:0]  deviations
);

    localparam int STEPS = 26;

    logic               running;
    logic [2:0]         pair;
    logic [4:0]         step;
    logic               negative;
    logic [STEPS-1:0]   dividend;
    logic [STEPS-1:0]   quotient;
    logic [13:0]        remainder;
    logic [13:0]        trial_remainder;
    logic signed [13:0] scale;
    logic signed [13:0] offset;
    logic [12:0]        magnitude;
    logic               loaded;
    logic [STEPS-1:0]   scaled;
    logic signed [15:0] rounded;

    // deviation = 45 (8 S_k - N) / (F - N) degrees, with S_k the pair's two
    // exchanged reads, N and F the near and far totals; LSB 1/256 degree
    assign scale     = $signed({2'b0, far_total}) - $signed({2'b0, near_total});
    assign offset    = $signed({2'b0, near_sums[pair*9 +: 9], 3'b0}) - $signed({2'b0, near_total});
    assign scaled    = STEPS'(magnitude) * STEPS'(11520) + STEPS'(scale[13:1]);

    assign trial_remainder = {remainder[12:0], dividend[STEPS-1]};
    assign rounded = (quotient > STEPS'(32767)) ? 16'sd32767 : 16'(quotient);
    assign busy    = running;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            running    <= 1'b0;
            pair       <= '0;
            step       <= '0;
            negative   <= 1'b0;
            magnitude  <= '0;
            loaded     <= 1'b0;
            dividend   <= '0;
            quotient   <= '0;
            remainder  <= '0;
            done       <= 1'b0;
            fail       <= 1'b0;
            deviations <= '0;
        end else begin
            done <= 1'b0;

            if (start && !running) begin
                pair <= '0;
                fail <= 1'b0;
                loaded <= 1'b0;
                if (scale <= 0) begin
                    // no far-pair scale: results cleared, reading reported failed
                    deviations <= '0;
                    fail       <= 1'b1;
                    done       <= 1'b1;
                end else begin
                    running <= 1'b1;
                    step    <= '0;
                end
            end else if (running) begin
                // offset and its scaling registered apart, to keep the multiply off the mux path
                if (step == 5'd0 && !loaded) begin
                    negative  <= (offset < 0);
                    magnitude <= (offset < 0) ? 13'(-offset) : 13'(offset);
                    loaded    <= 1'b1;
                end else if (step == 5'd0) begin
                    dividend  <= scaled;
                    quotient  <= '0;
                    remainder <= '0;
                    loaded    <= 1'b0;
                    step      <= 5'd1;
                end else if (step <= 5'(STEPS)) begin
                    dividend <= dividend << 1;
                    if (trial_remainder >= 14'(scale)) begin
                        remainder <= trial_remainder - 14'(scale);
                        quotient  <= {quotient[STEPS-2:0], 1'b1};
                    end else begin
                        remainder <= trial_remainder;
                        quotient  <= {quotient[STEPS-2:0], 1'b0};
                    end
                    step <= step + 1'b1;
                end else begin
                    deviations[pair*16 +: 16] <= negative ? -rounded : rounded;
                    step <= '0;
                    pair <= pair + 1'b1;
                    if (pair == 3'd7) begin
                        running <= 1'b0;
                        done    <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
