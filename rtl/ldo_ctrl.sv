`timescale 1ns/1ps

// Range controller of the regulator. en_req and range_req pass two flops each. At enable
// the bias comes on first, then the high range leg by leg, and the high range is held until
// the start-up count has run out and ready is asserted. A range change is make-before-break:
// going up hi[0] then hi[1], going down hi[1] then hi[0], GAP_CYCLES apart. range_done says
// that the high range is complete and falls in the cycle a change down starts.
module ldo_ctrl #(
    parameter int GAP_CYCLES   = 10,    // 1 us at 10 MHz
    parameter int START_CYCLES = 1000   // 100 us, past the detector's release (64 us at the corners)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en_req,
    input  logic       range_req,
    output logic       en,
    output logic [1:0] hi,
    output logic       range_done,
    output logic       ready
);

    typedef enum logic [2:0] {OFF, BIAS, UP_FIRST, UP_SECOND, STEADY, DOWN_FIRST} state_t;

    localparam int TIMER_BITS = $clog2(GAP_CYCLES + 1);
    localparam int START_BITS = $clog2(START_CYCLES + 1);

    logic [1:0] en_sync, range_sync;
    logic       en_on, range_high, target_high;
    state_t     state;
    logic [TIMER_BITS-1:0] timer;
    logic [START_BITS-1:0] start_count;

    // synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync    <= 2'b00;
            range_sync <= 2'b00;
        end else begin
            en_sync    <= {en_sync[0], en_req};
            range_sync <= {range_sync[0], range_req};
        end
    end

    assign en_on      = en_sync[1];
    assign range_high = range_sync[1];

    // high range through start-up
    assign target_high = range_high || !ready;

    // start-up count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_count <= '0;
            ready       <= 1'b0;
        end else if (!en_on) begin
            start_count <= '0;
            ready       <= 1'b0;
        end else if (start_count != START_BITS'(START_CYCLES)) begin
            start_count <= start_count + 1'b1;
        end else begin
            ready <= 1'b1;
        end
    end

    // bias and range legs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= OFF;
            timer      <= '0;
            en         <= 1'b0;
            hi         <= 2'b00;
            range_done <= 1'b0;
        end else if (!en_on) begin
            state      <= OFF;
            timer      <= '0;
            en         <= 1'b0;
            hi         <= 2'b00;
            range_done <= 1'b0;
        end else begin
            if (timer != '0)
                timer <= timer - 1'b1;

            case (state)
                OFF: begin
                    en    <= 1'b1;
                    timer <= TIMER_BITS'(GAP_CYCLES - 1);
                    state <= BIAS;
                end

                BIAS:
                    if (timer == '0)
                        state <= STEADY;

                UP_FIRST:
                    if (timer == '0) begin
                        hi[1] <= 1'b1;
                        timer <= TIMER_BITS'(GAP_CYCLES - 1);
                        state <= UP_SECOND;
                    end

                UP_SECOND:
                    if (timer == '0)
                        state <= STEADY;

                DOWN_FIRST:
                    if (timer == '0) begin
                        hi[0] <= 1'b0;
                        state <= STEADY;
                    end

                STEADY:
                    if (hi == 2'b11 && !target_high) begin
                        hi[1]      <= 1'b0;
                        range_done <= 1'b0;
                        timer      <= TIMER_BITS'(GAP_CYCLES - 1);
                        state      <= DOWN_FIRST;
                    end else if (hi == 2'b00 && target_high) begin
                        hi[0] <= 1'b1;
                        timer <= TIMER_BITS'(GAP_CYCLES - 1);
                        state <= UP_FIRST;
                    end else begin
                        range_done <= hi == 2'b11 && ready;
                    end

                default:
                    state <= OFF;
            endcase
        end
    end

endmodule
