// ============================================================================
// div_count.sv : div_clk edge counter with snapshot handshake
// ============================================================================
module div_count #(
    parameter int WIDTH = 10
) (
    input  logic             div_clk,
    input  logic             rst_n,
    input  logic             request,
    output logic             acknowledge,
    output logic [WIDTH-1:0] snapshot
);

    logic             run_n;
    logic             request_sync;
    logic [WIDTH-1:0] edges;

    // reset released on div_clk
    sync2 u_reset (
        .clk   (div_clk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (run_n)
    );

    sync2 u_request (
        .clk   (div_clk),
        .rst_n (run_n),
        .d     (request),
        .q     (request_sync)
    );

    always_ff @(posedge div_clk or negedge run_n) begin
        if (!run_n) begin
            edges       <= '0;
            snapshot    <= '0;
            acknowledge <= 1'b0;
        end else begin
            edges <= edges + 1'b1;

            // snapshot held until the next request toggle
            if (request_sync != acknowledge) begin
                snapshot    <= edges;
                acknowledge <= request_sync;
            end
        end
    end

endmodule
