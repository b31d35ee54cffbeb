module counter (
    input  wire       clk,
    input  wire       reset_n,
    input  wire       load,
    input  wire [3:0] value,
    output reg  [3:0] count
);

    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            count <= 4'd0;
        else if (load)
            count <= value;
        else
            count <= count + 4'd1;

endmodule
