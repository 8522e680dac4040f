// Barrel shifter with parity
module shifter (
    input  logic [7:0] data,
    input  logic [2:0] amount,
    input  logic       rotate,
    input  logic       odd,
    output logic [7:0] result,
    output logic       parity
);
    logic [7:0] stage_one;
    logic [7:0] stage_two;

    // shift by one
    assign stage_one = amount[0] ? {data[6:0], data[7] & rotate} : data;

    // shift by two
    assign stage_two = amount[1] ? {stage_one[5:0], stage_one[7:6] & {2{rotate}}} : stage_one;

    // shift by four
    assign result = amount[2] ? {stage_two[3:0], stage_two[7:4] & {4{rotate}}} : stage_two;

    // parity matches choice
    assign parity = (^result) == odd;
endmodule
