module reset_register (
    input  wire       clock,
    input  wire       reset_n,
    input  wire       enable,
    output reg  [3:0] count
);

    always @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            count <= 4'd0;
        else if (enable)
            count <= count + 4'd1;
    end

endmodule
