`timescale 1ns / 1ps

module seq #(
    parameter int unsigned N_CLAMP = 100,
    parameter int unsigned N_BOOST = 160,
    parameter int unsigned N_READY = 280,
    parameter int unsigned N_HOLD = 1023
) (
    input  logic       clk,
    input  logic       pd,
    input  logic       alive,
    input  logic       rising,
    input  logic [4:0] code_x,
    input  logic [4:0] code_y,
    input  logic [4:0] code_pw,
    input  logic [4:0] code_hys,
    output logic       clamp,
    output logic       boost,
    output logic       ready
);

    localparam int unsigned WIDTH = $clog2(N_READY + 1);

    logic reset_async;
    logic [1:0] sync;
    logic reset;
    logic count_enable;
    logic gated_clk;
    logic [3:0] prescale;
    logic [3:0] mask;
    logic tick;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;
    logic [1:0] rising_sync;
    logic hold;
    logic [$clog2(N_HOLD+1)-1:0] held;

    assign reset_async = pd | ~alive;

    // reset release synchroniser
    always_ff @(posedge clk or posedge reset_async) begin
        if (reset_async) sync <= 2'b00;
        else sync <= {sync[0], 1'b1};
    end

    assign reset = ~sync[1];

    // supply-rise synchroniser
    always_ff @(posedge clk or posedge reset_async) begin
        if (reset_async) rising_sync <= 2'b00;
        else rising_sync <= {rising_sync[0], rising};
    end

    // counter clock gate
    assign count_enable = ~reset & ~ready;

    sg13g2_lgcp_1 clock_gate (
        .CLK (clk),
        .GATE(count_enable),
        .GCLK(gated_clk)
    );

    // Bit i of the mask is set when some nonzero code is below 2^(4-i), so the count
    // advances once every 2^k cycles, k set by the smallest nonzero code. All-zero codes give k = 0.
    function automatic logic [3:0] slow_bits(input logic [4:0] code);
        slow_bits[0] = ~code[4] & |code[3:0];
        slow_bits[1] = ~|code[4:3] & |code[2:0];
        slow_bits[2] = ~|code[4:2] & |code[1:0];
        slow_bits[3] = code == 5'd1;
    endfunction

    assign mask = slow_bits(code_x) | slow_bits(code_y) | slow_bits(code_pw) | slow_bits(code_hys);
    assign tick = &(prescale | ~mask);
    assign count_next = count + 1'b1;

    // While the supply still rises the count waits one step short of N_CLAMP, so the taps stay
    // clamped. Once the clamp has released, rising is ignored.
    // The wait ends after N_HOLD cycles in any case, because a detector whose offset exceeds its margin
    // holds rising high on a steady supply, and a 1 ms ramp needs about half that wait.
    assign hold = rising_sync[1] & clamp & (count_next == WIDTH'(N_CLAMP)) & (held != N_HOLD);

    // count and outputs
    always_ff @(posedge gated_clk or posedge reset) begin
        if (reset) begin
            prescale <= '0;
            held <= '0;
            count <= '0;
            clamp <= 1'b1;
            boost <= 1'b1;
            ready <= 1'b0;
        end else begin
            prescale <= prescale + 1'b1;
            if (hold) held <= held + 1'b1;
            if (tick & ~hold) begin
                count <= count_next;
                if (count_next == WIDTH'(N_CLAMP)) clamp <= 1'b0;
                if (count_next == WIDTH'(N_BOOST)) boost <= 1'b0;
                if (count_next == WIDTH'(N_READY)) ready <= 1'b1;
            end
        end
    end

endmodule
