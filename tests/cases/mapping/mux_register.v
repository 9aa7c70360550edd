module mux_register (
    input  wire       clock,
    input  wire       reset_n,
    input  wire       scan_enable,
    input  wire [3:0] scan_data,
    input  wire [3:0] data,
    output reg  [3:0] value
);

    always @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            value <= 4'd0;
        else
            value <= scan_enable ? scan_data : data;
    end

endmodule
