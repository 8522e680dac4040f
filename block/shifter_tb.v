// Shifter gate-level testbench
module shifter_tb;
    reg  [7:0] data;
    reg  [2:0] amount;
    reg        rotate;
    reg        odd;
    wire [7:0] gate_result;
    wire       gate_parity;
    wire [7:0] rtl_result;
    wire       rtl_parity;
    integer    vector;
    integer    vectors;
    integer    mismatches;

    // netlist and RTL
    shifter gate (
        .data(data), .amount(amount), .rotate(rotate), .odd(odd),
        .result(gate_result), .parity(gate_parity)
    );
    shifter_rtl reference (
        .data(data), .amount(amount), .rotate(rotate), .odd(odd),
        .result(rtl_result), .parity(rtl_parity)
    );

    // every input vector
    initial begin
        vectors = 0;
        mismatches = 0;
        for (vector = 0; vector < 8192; vector = vector + 1) begin
            {odd, rotate, amount, data} = vector;
            #1;
            vectors = vectors + 1;
            if ({gate_result, gate_parity} !== {rtl_result, rtl_parity}) begin
                mismatches = mismatches + 1;
                $display("mismatch: data=%b amount=%0d rotate=%b odd=%b expected result=%b parity=%b got result=%b parity=%b",
                         data, amount, rotate, odd, rtl_result, rtl_parity, gate_result, gate_parity);
            end
        end

        // counts and verdict
        $display("simulation: %0d vectors, %0d mismatches", vectors, mismatches);
        if (mismatches != 0 || vectors != 8192)
            $fatal(1, "simulation: FAILED");
        $display("simulation: passed");
        $finish;
    end
endmodule
