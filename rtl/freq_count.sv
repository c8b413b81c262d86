// ============================================================================
// freq_count.sv : div_clk count over a reference-cycle gate
// ============================================================================
module freq_count #(
    parameter int WIDTH   = 10,
    parameter int TIMEOUT = 32
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             div_clk,
    input  logic             start,
    input  logic [8:0]       gate_cycles,
    output logic             busy,
    output logic             done,
    output logic             fail,
    output logic [WIDTH-1:0] count
);

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] FLUSH  = 3'd1;
    localparam logic [2:0] FIRST  = 3'd2;
    localparam logic [2:0] GATE   = 3'd3;
    localparam logic [2:0] SECOND = 3'd4;

    logic [2:0]       state;
    logic             request;
    logic             acknowledge;
    logic             acknowledge_sync;
    logic [WIDTH-1:0] snapshot;
    logic [WIDTH-1:0] first;
    logic [8:0]       gate;
    logic [8:0]       length;
    logic [5:0]       timer;
    logic             answered;
    logic             timed_out;

    // div_clk domain
    div_count #(.WIDTH(WIDTH)) u_div (
        .div_clk     (div_clk),
        .rst_n       (rst_n),
        .request     (request),
        .acknowledge (acknowledge),
        .snapshot    (snapshot)
    );

    sync2 u_acknowledge (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (acknowledge),
        .q     (acknowledge_sync)
    );

    assign answered  = (acknowledge_sync == request);
    assign timed_out = (timer == 6'(TIMEOUT));
    assign busy      = (state != IDLE);

    // reference side of the handshake
    // The snapshot bus is read only once the acknowledge toggle has passed its
    // synchroniser, so it has been stable for at least one reference cycle.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            request <= 1'b0;
            first   <= '0;
            gate    <= '0;
            length  <= '0;
            timer   <= '0;
            done    <= 1'b0;
            fail    <= 1'b0;
            count   <= '0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;

            case (state)
                IDLE: begin
                    timer <= '0;
                    if (start) begin
                        length <= gate_cycles;
                        // A request left open by a timeout is answered first, to
                        // avoid reading its stale snapshot as a fresh one.
                        if (answered) begin
                            request <= ~request;
                            gate    <= 9'd1;
                            state   <= FIRST;
                        end else begin
                            state <= FLUSH;
                        end
                    end
                end

                FLUSH: begin
                    timer <= timer + 1'b1;
                    if (answered) begin
                        request <= ~request;
                        gate    <= 9'd1;
                        timer   <= '0;
                        state   <= FIRST;
                    end else if (timed_out) begin
                        fail  <= 1'b1;
                        state <= IDLE;
                    end
                end

                FIRST: begin
                    gate  <= gate + 1'b1;
                    timer <= timer + 1'b1;
                    if (answered) begin
                        first <= snapshot;
                        state <= GATE;
                    end else if (timed_out || gate == length - 9'd1) begin
                        fail  <= 1'b1;
                        state <= IDLE;
                    end
                end

                GATE: begin
                    gate  <= gate + 1'b1;
                    timer <= '0;
                    if (gate == length) begin
                        request <= ~request;
                        state   <= SECOND;
                    end
                end

                SECOND: begin
                    timer <= timer + 1'b1;
                    if (answered) begin
                        count <= snapshot - first;
                        done  <= 1'b1;
                        state <= IDLE;
                    end else if (timed_out) begin
                        fail  <= 1'b1;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
