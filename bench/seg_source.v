// ------------------------------------------------------------------------------
// seg_source.v             lane bench SEG launch flip-flops
// ------------------------------------------------------------------------------
// Icarus model behind an XSPICE d_cosim instance. The launch is timed by the
// simulated CLK250, never by a precomputed time.

`timescale 1ps/1ps

module seg_source (
    input  wire        clk250,
    output reg  [63:0] seg
);

    localparam integer DEPTH = 4096;

    // Each word is driven to its complement from 0.3 to 2.7 ns after the
    // launching CLK250 edge, so a capture outside that window shows up as
    // symbol errors instead of passing on stale bits.
    localparam integer SCRAMBLE_PS = 300;
    localparam integer SETTLE_PS   = 2700;

    reg [63:0] words [0:DEPTH-1];
    integer    count;
    integer    next;

    // load
    initial begin
        for (next = 0; next < DEPTH; next = next + 1)
            words[next] = 64'hx;
        $readmemh("seg.hex", words);
        count = 0;
        while (count < DEPTH && words[count] !== 64'hx)
            count = count + 1;
        if (count == 0)
            $fatal(1, "seg_source: seg.hex is empty");
        next = 0;
        seg  = words[0];
    end

    // launch
    always @(posedge clk250) begin : launch
        reg [63:0] word;
        word = words[next];
        if (next < count - 1)
            next = next + 1;
        #(SCRAMBLE_PS) seg = ~word;
        #(SETTLE_PS - SCRAMBLE_PS) seg = word;
    end

endmodule
