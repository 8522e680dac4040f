// Test input: rotator without mode input
module shifter (
    input  logic [7:0] data,
    input  logic [2:0] amount,
    input  logic       odd,
    output logic [7:0] result,
    output logic       parity
);
    logic [10:0] extended;
    logic [7:0]  stage_one;

    // wrapped bits below data
    assign extended = {data, data[7:5]};

    // rotate by zero to three
    for (genvar position = 0; position < 8; position++) begin : radix_four
        four_way_select select (
            .choices({extended[position], extended[position + 1], extended[position + 2], extended[position + 3]}),
            .choice(amount[1:0]),
            .chosen(stage_one[position])
        );
    end

    // rotate by four
    assign result = amount[2] ? {stage_one[3:0], stage_one[7:4]} : stage_one;

    // parity matches choice
    assign parity = (^result) == odd;
endmodule

// One of four inputs
module four_way_select (
    input  logic [3:0] choices,
    input  logic [1:0] choice,
    output logic       chosen
);
    assign chosen = choices[choice];
endmodule
