`timescale 1ns / 1ps

module seq_tb;

    localparam int N_CLAMP = 100;
    localparam int N_BOOST = 160;
    localparam int N_READY = 280;
    localparam int N_HOLD = 1023;
    localparam time PERIOD = 1000;

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic pd = 1'b0;
    logic alive = 1'b1;
    logic rising = 1'b0;
    logic [4:0] code_x = 5'd16;
    logic [4:0] code_y = 5'd16;
    logic [4:0] code_pw = 5'd16;
    logic [4:0] code_hys = 5'd16;
    wire clamp;
    wire boost;
    wire ready;

    seq dut (
        .clk     (clk),
        .pd      (pd),
        .alive   (alive),
        .rising  (rising),
        .code_x  (code_x),
        .code_y  (code_y),
        .code_pw (code_pw),
        .code_hys(code_hys),
        .clamp   (clamp),
        .boost   (boost),
        .ready   (ready)
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // reference model of the sequence
    // Two edges release the reset, and from the third on every edge counts until READY. The count
    // steps once every 2^k edges, k from the smallest nonzero code.
    int sync_edges;
    int prescale;
    int held;
    int count;
    logic [1:0] rising_delay;
    int k;
    logic holding;
    logic tick;
    logic model_clamp;
    logic model_boost;
    logic model_ready;

    function automatic int scale(input logic [4:0] x, input logic [4:0] y, input logic [4:0] pw,
                                 input logic [4:0] hys);
        int smallest;
        smallest = 32;
        if (x != 0 && x < smallest) smallest = x;
        if (y != 0 && y < smallest) smallest = y;
        if (pw != 0 && pw < smallest) smallest = pw;
        if (hys != 0 && hys < smallest) smallest = hys;
        if (smallest >= 16) return 0;
        if (smallest >= 8) return 1;
        if (smallest >= 4) return 2;
        if (smallest >= 2) return 3;
        return 4;
    endfunction

    task automatic model_reset();
        sync_edges = 0;
        prescale = 0;
        held = 0;
        count = 0;
        rising_delay = 2'b00;
        model_clamp = 1'b1;
        model_boost = 1'b1;
        model_ready = 1'b0;
    endtask

    initial model_reset();

    always @(posedge pd or negedge alive) model_reset();

    always @(posedge clk) begin
        if (!pd && alive) begin
            k = scale(code_x, code_y, code_pw, code_hys);
            if (sync_edges < 2) begin
                sync_edges = sync_edges + 1;
            end else if (!model_ready) begin
                tick = (prescale % (1 << k)) == (1 << k) - 1;
                holding = rising_delay[1] && model_clamp && count + 1 == N_CLAMP && held != N_HOLD;
                prescale = (prescale + 1) % 16;
                if (holding) held = held + 1;
                if (tick && !holding) begin
                    count = count + 1;
                    if (count == N_CLAMP) model_clamp = 1'b0;
                    if (count == N_BOOST) model_boost = 1'b0;
                    if (count == N_READY) model_ready = 1'b1;
                end
            end
            rising_delay = {rising_delay[0], rising};
        end
    end

    // checks half a period after every edge, and after every change of an asynchronous input
    int failures = 0;
    int reset_unknowns = 0;
    int checks = 0;
    logic reset_seen = 1'b0;

    task automatic compare(input string where);
        checks = checks + 1;
        if ((^{clamp, boost, ready}) === 1'bx) begin
            reset_unknowns = reset_unknowns + 1;
            if (reset_unknowns <= 5)
                $display("unknown output at %0d ns (%s): clamp %b boost %b ready %b", $time, where, clamp, boost, ready);
        end
        if ({clamp, boost, ready} !== {model_clamp, model_boost, model_ready}) begin
            failures = failures + 1;
            if (failures <= 10)
                $display("mismatch at %0d ns (%s): clamp %b boost %b ready %b, model %b %b %b", $time, where,
                         clamp, boost, ready, model_clamp, model_boost, model_ready);
        end
    endtask

    always @(negedge clk) if (reset_seen) compare("clock");

    always @(pd or alive) begin
        if (pd || !alive) reset_seen = 1'b1;
        #5 if (reset_seen) compare("asynchronous input");
    end

    // edge of the first READY after a release, against the cycle it must come on
    task automatic expect_ready(input int k, input int extra, input string name);
        int edges;
        edges = 0;
        while (!(pd == 1'b0 && alive == 1'b1)) @(posedge clk);
        while (ready !== 1'b1 && edges < 2 + (N_READY << k) + extra + 10) begin
            @(posedge clk);
            #1 edges = edges + 1;
        end
        if (edges != 2 + (N_READY << k) + extra) begin
            failures = failures + 1;
            $display("%s: READY on edge %0d after the release, expected %0d", name, edges, 2 + (N_READY << k) + extra);
        end
    endtask

    // edge of the clamp's release after a release of the reset
    task automatic expect_clamp(input int expected, input string name);
        int edges;
        edges = 0;
        while (clamp !== 1'b0 && edges < expected + 10) begin
            @(posedge clk);
            #1 edges = edges + 1;
        end
        if (edges != expected) begin
            failures = failures + 1;
            $display("%s: CLAMP released on edge %0d after the release, expected %0d", name, edges, expected);
        end
    endtask

    task automatic wake(input logic [4:0] x, input logic [4:0] y, input logic [4:0] pw, input logic [4:0] hys,
                        input string name);
        @(negedge clk);
        pd = 1'b1;
        code_x = x;
        code_y = y;
        code_pw = pw;
        code_hys = hys;
        repeat (3) @(negedge clk);
        #200 pd = 1'b0;
        expect_ready(scale(x, y, pw, hys), 0, name);
        repeat (5) @(negedge clk);
    endtask

    // reset applied at 10 ns, then every output must be known
    initial begin
        #10 pd = 1'b1;
        repeat (4) @(negedge clk);

        // every count scale, zero codes ignored
        wake(5'd16, 5'd16, 5'd16, 5'd16, "k = 0");
        wake(5'd31, 5'd8, 5'd20, 5'd16, "k = 1");
        wake(5'd16, 5'd5, 5'd0, 5'd31, "k = 2");
        wake(5'd0, 5'd0, 5'd0, 5'd3, "k = 3");
        wake(5'd1, 5'd31, 5'd16, 5'd2, "k = 4");
        wake(5'd0, 5'd0, 5'd0, 5'd0, "all codes zero");

        // PD pulses of several lengths in the middle of the count
        code_x = 5'd16; code_y = 5'd16; code_pw = 5'd16; code_hys = 5'd16;
        #150_300 pd = 1'b1;
        #100 pd = 1'b0;
        #120_000 pd = 1'b1;
        #1_000 pd = 1'b0;
        #50_700 pd = 1'b1;
        #7_000 pd = 1'b0;
        expect_ready(0, 0, "after PD pulses");

        // ALIVE lost in the middle of the count
        @(negedge clk) pd = 1'b1;
        #3_000 pd = 1'b0;
        #140_200 alive = 1'b0;
        #2_600 alive = 1'b1;
        expect_ready(0, 0, "after ALIVE dropped");

        // clock stopped in the middle of the count, then restarted
        @(negedge clk) pd = 1'b1;
        #3_000 pd = 1'b0;
        #120_000 clock_on = 1'b0;
        #40_000 clock_on = 1'b1;
        #300_000;

        // no clock after PD falls, so READY stays low
        clock_on = 1'b0;
        #1_000 pd = 1'b1;
        #2_000 pd = 1'b0;
        #400_000 if (ready !== 1'b0 || clamp !== 1'b1) begin
            failures = failures + 1;
            $display("without CLK: READY %b, CLAMP %b", ready, clamp);
        end
        compare("no clock");
        clock_on = 1'b1;
        expect_ready(0, 0, "clock restarted");

        // supply still rising as the clamp count ends, released after 200 more cycles
        @(negedge clk) pd = 1'b1;
        rising = 1'b1;
        #3_000 pd = 1'b0;
        #300_000 rising = 1'b0;
        #300_000;

        // rising stuck high, so the count goes on after N_HOLD cycles
        @(negedge clk) pd = 1'b1;
        rising = 1'b1;
        #3_000 pd = 1'b0;
        expect_clamp(2 + N_CLAMP + N_HOLD, "rising stuck high");
        #200_000 rising = 1'b0;

        // no rising, then rising once the clamp has released, which is ignored
        @(negedge clk) pd = 1'b1;
        #3_000 pd = 1'b0;
        expect_clamp(2 + N_CLAMP, "no rising");
        #20_000 rising = 1'b1;
        #200_000 rising = 1'b0;
        @(negedge clk) pd = 1'b1;
        #3_000 pd = 1'b0;
        fork
            #120_000 rising = 1'b1;
        join_none
        expect_ready(0, 0, "rising after the clamp");
        rising = 1'b0;

        // rising at a slower scale
        @(negedge clk) pd = 1'b1;
        code_x = 5'd4;
        rising = 1'b1;
        #3_000 pd = 1'b0;
        #600_000 rising = 1'b0;
        #1_000_000;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
