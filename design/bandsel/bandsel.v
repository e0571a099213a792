// Band-select logic of the VCO.
//
// Finds the bank code whose VCO count is nearest a target count, by a binary search from the MSB.
// Each trial code is held for SETTLE reference cycles before the VCO's edges are counted over
// WINDOW reference cycles, and its bit stays set when the count is above the target, since more
// capacitance lowers the frequency. The counts of the two codes around the target, both met on
// the way, then pick the nearer one, and a target outside the band ends at code 0 or 15 with
// above or below set. The counter runs on the VCO clock and takes the window through a two-flop
// synchronizer that hands it back the same way, so the count is read only once it has stopped.

`default_nettype none

module bandsel #(
    parameter [7:0] SETTLE = 8'd6,
    parameter [7:0] WINDOW = 8'd8,
    parameter integer COUNT_BITS = 9
) (
    input  wire                  clk,
    input  wire                  rst,
    input  wire                  start,
    input  wire                  vco,
    input  wire [COUNT_BITS-1:0] target,
    output reg  [3:0]            code,
    output reg                   done,
    output reg                   above,
    output reg                   below,
    output reg  [COUNT_BITS-1:0] count
);

    localparam [2:0] IDLE = 3'd0, SETTLING = 3'd1, COUNTING = 3'd2, DRAINING = 3'd3;
    localparam [7:0] SETTLE_LAST = SETTLE - 8'd1;
    localparam [7:0] WINDOW_LAST = WINDOW - 8'd1;
    localparam [COUNT_BITS-1:0] ONE = 1;

    reg window;

    // vco domain
    reg [1:0] window_sync;
    reg       window_last;
    reg [COUNT_BITS-1:0] vco_count;

    always @(posedge vco) begin
        window_sync <= {window_sync[0], window};
        window_last <= window_sync[1];
        if (window_sync[1] && !window_last)
            vco_count <= ONE;
        else if (window_sync[1])
            vco_count <= vco_count + 1'b1;
    end

    // reference domain
    reg [2:0] state;
    reg [1:0] returned;
    reg       seen;
    reg       zero_trial;
    reg [1:0] bit_index;
    reg [7:0] timer;
    reg [COUNT_BITS-1:0] count_kept;
    reg [COUNT_BITS-1:0] count_cleared;

    // A window that never came back means no VCO clock, so the count reads as zero.
    wire                  counted = !returned[1];
    wire [COUNT_BITS-1:0] measured = seen ? vco_count : {COUNT_BITS{1'b0}};
    wire                  high = measured > target;
    wire [3:0]            kept = high ? code : code & ~(4'b1 << bit_index);

    // the nearer of codes c and c + 1, whose counts lie either side of the target
    wire [COUNT_BITS:0] pair_sum = {1'b0, high ? measured : count_kept} + {1'b0, high ? count_cleared : measured};
    wire                next_nearer = pair_sum > {target, 1'b0};

    always @(posedge clk) begin
        if (rst) begin
            returned <= 2'b00;
        end else begin
            returned <= {returned[0], window_sync[1]};
        end
    end

    always @(posedge clk) begin
        if (rst) begin
            state <= IDLE;
            window <= 1'b0;
            seen <= 1'b0;
            zero_trial <= 1'b0;
            bit_index <= 2'd3;
            timer <= 8'd0;
            code <= 4'd0;
            done <= 1'b0;
            above <= 1'b0;
            below <= 1'b0;
            count <= {COUNT_BITS{1'b0}};
            count_kept <= {COUNT_BITS{1'b0}};
            count_cleared <= {COUNT_BITS{1'b0}};
        end else begin
            case (state)
                IDLE: if (start) begin
                    code <= 4'b1000;
                    bit_index <= 2'd3;
                    zero_trial <= 1'b0;
                    done <= 1'b0;
                    above <= 1'b0;
                    below <= 1'b0;
                    timer <= SETTLE_LAST;
                    state <= SETTLING;
                end

                SETTLING: if (timer == 0) begin
                    window <= 1'b1;
                    seen <= 1'b0;
                    timer <= WINDOW_LAST;
                    state <= COUNTING;
                end else begin
                    timer <= timer - 1'b1;
                end

                COUNTING: begin
                    if (returned[1])
                        seen <= 1'b1;
                    if (timer == 0) begin
                        window <= 1'b0;
                        state <= DRAINING;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                DRAINING: if (counted) begin
                    count <= measured;
                    if (high)
                        count_kept <= measured;
                    else
                        count_cleared <= measured;
                    timer <= SETTLE_LAST;
                    if (zero_trial) begin
                        code <= {3'b000, high && next_nearer};
                        above <= !high;
                        done <= 1'b1;
                        state <= IDLE;
                    end else if (bit_index != 0) begin
                        code <= kept | (4'b1 << (bit_index - 1'b1));
                        bit_index <= bit_index - 1'b1;
                        state <= SETTLING;
                    end else if (kept == 4'd0) begin
                        code <= 4'd0;
                        zero_trial <= 1'b1;
                        state <= SETTLING;
                    end else if (kept == 4'd15) begin
                        code <= 4'd15;
                        below <= 1'b1;
                        done <= 1'b1;
                        state <= IDLE;
                    end else begin
                        code <= kept + {3'b000, next_nearer};
                        done <= 1'b1;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule

`default_nettype wire
