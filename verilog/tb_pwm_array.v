// PWM array testbench

`timescale 1ps / 1ps

// Column line held by its own charge and precharged high while precharge_b is low.
// A keeper that repeats the last driven level stands for the line's capacitance,
// because Icarus does not support trireg nets.
module precharged_line (
    inout line,
    input precharge_b
);

    reg held;

    assign (highz0, strong1) line = ~precharge_b;
    assign (weak0, weak1) line = held;

    always @(line)
        if (line === 1'b0 || line === 1'b1)
            held = line;

endmodule

module tb_pwm_array;

    parameter ROWS = 16;
    parameter COLUMNS = 16;

    localparam SET_RST_B = 4'h1;
    localparam SET_RST = 4'h2;
    localparam SET_CCLK = 4'h3;
    localparam SET_DATA = 4'h4;
    localparam SET_RRRE = 4'h5;
    localparam SET_RMRE = 4'h6;
    localparam SET_PCH_B = 4'h7;
    localparam SET_HOLD_B = 4'h8;
    localparam SET_COMP = 4'h9;
    localparam SENSE = 4'ha;
    localparam STOP = 4'hf;

    reg                      rst_b = 1'b0;
    reg                      rst = 1'b1;
    reg                      cclk = 1'b0;
    reg [3:0]                data = 4'b0000;
    reg [ROWS-1:0]           rrre = {ROWS{1'b0}};
    reg [ROWS-1:0]           rmre = {ROWS{1'b0}};
    reg                      pch_b = 1'b1;
    reg                      hold_b = 1'b0;
    reg [ROWS*COLUMNS-1:0]   comp = {ROWS*COLUMNS{1'b0}};

    wire [COLUMNS-1:0] rbl0, rbl1, rbl2, rbl3, prdy;

    wire vdd = 1'b1;
    wire vss = 1'b0;
    wire vref, vbn;

    pwm_array #(.ROWS(ROWS), .COLUMNS(COLUMNS)) dut (
        .VDD(vdd), .VSS(vss), .VREF(vref), .VBN(vbn),
        .RST_B({ROWS{rst_b}}), .RST({ROWS{rst}}), .CCLK({ROWS{cclk}}),
        .RMRE(rmre), .RRRE(rrre),
        .D0({COLUMNS{data[0]}}), .D1({COLUMNS{data[1]}}), .D2({COLUMNS{data[2]}}), .D3({COLUMNS{data[3]}}),
        .RBL0(rbl0), .RBL1(rbl1), .RBL2(rbl2), .RBL3(rbl3), .PRDY(prdy),
        .COMP(comp)
    );

    // Precharge every column line as the benches do
    genvar column;
    generate
        for (column = 0; column < COLUMNS; column = column + 1) begin : precharge
            precharged_line line0 (.line(rbl0[column]), .precharge_b(hold_b));
            precharged_line line1 (.line(rbl1[column]), .precharge_b(hold_b));
            precharged_line line2 (.line(rbl2[column]), .precharge_b(hold_b));
            precharged_line line3 (.line(rbl3[column]), .precharge_b(hold_b));
            precharged_line ready (.line(prdy[column]), .precharge_b(pch_b));
        end
    endgenerate

    reg [8*1024-1:0] vectors_path, reads_path;
    integer vectors, reads, status, count;
    reg [63:0] entry;
    reg [43:0] at;
    reg [3:0] operation;
    reg [15:0] argument;
    reg running;

    initial begin
        // Open the vectors and the reads
        if (!$value$plusargs("vectors=%s", vectors_path))
            $fatal(1, "tb_pwm_array: no +vectors=FILE");
        if (!$value$plusargs("reads=%s", reads_path))
            $fatal(1, "tb_pwm_array: no +reads=FILE");
        vectors = $fopen(vectors_path, "r");
        if (vectors == 0)
            $fatal(1, "tb_pwm_array: cannot open %0s", vectors_path);
        reads = $fopen(reads_path, "w");
        if (reads == 0)
            $fatal(1, "tb_pwm_array: cannot write %0s", reads_path);

        // Play the events in time order
        count = 0;
        running = 1'b1;
        while (running) begin
            status = $fscanf(vectors, "%h\n", entry);
            count = count + 1;
            if (status != 1 || ^entry === 1'bx)
                $fatal(1, "tb_pwm_array: vector %0d is not a hex word", count);
            {at, operation, argument} = entry;
            if (at < $time)
                $fatal(1, "tb_pwm_array: vector %0d at %0d ps runs backwards", count, at);
            #(at - $time);

            case (operation)
                SET_RST_B: rst_b = argument[0];
                SET_RST: rst = argument[0];
                SET_CCLK: cclk = argument[0];
                SET_DATA: data[argument[15:1]] = argument[0];
                SET_RRRE: rrre[argument[15:1]] = argument[0];
                SET_RMRE: rmre[argument[15:1]] = argument[0];
                SET_PCH_B: pch_b = argument[0];
                SET_HOLD_B: hold_b = argument[0];
                SET_COMP: comp[argument[15:1]] = argument[0];
                SENSE: $fdisplay(reads, "%0d %0d %b %b %b %b %b", $time, argument, prdy, rbl3, rbl2, rbl1, rbl0);
                STOP: running = 1'b0;
                default: $fatal(1, "tb_pwm_array: vector %0d has no operation %h", count, operation);
            endcase
        end

        $fclose(reads);
        $display("tb_pwm_array: %0d vectors played", count);
        $finish;
    end

endmodule
