// Test input: behavioural shifter reference
module reference (
    input  [7:0] data,
    input  [2:0] amount,
    input        rotate,
    input        odd,
    output [7:0] result,
    output       parity
);
    // rotate or shift left
    wire [15:0] doubled = {data, data} << amount;
    assign result = rotate ? doubled[15:8] : data << amount;

    // chosen parity holds
    assign parity = odd ? ^result : ~^result;
endmodule
