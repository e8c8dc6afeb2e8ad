// PWM pixel testbench

`timescale 1ps / 1ps

module tb_pwm_pixel;

    reg       rst_b = 1'b0;
    reg       rst = 1'b1;
    reg [3:0] data = 4'b0000;
    reg       cclk = 1'b0;
    reg       rmre = 1'b0;
    reg       rrre = 1'b0;
    reg       comp = 1'b0;

    wire vdd = 1'b1;
    wire vss = 1'b0;
    wire vref, vbn;
    wire rbl0, rbl1, rbl2, rbl3, prdy;

    pwm_pixel dut (
        .VDD(vdd), .VSS(vss), .RST_B(rst_b), .RST(rst), .VREF(vref), .VBN(vbn),
        .D0(data[0]), .D1(data[1]), .D2(data[2]), .D3(data[3]),
        .CCLK(cclk), .RMRE(rmre), .RRRE(rrre),
        .RBL0(rbl0), .RBL1(rbl1), .RBL2(rbl2), .RBL3(rbl3), .PRDY(prdy),
        .COMP(comp)
    );

    integer checks = 0;
    integer failed = 0;

    // Check each line after 1 ns: 0 where a stored 1 pulls it low, released (z) elsewhere
    task expect_lines;
        input [8*40-1:0] what;
        input [4:0] pulled_low;
        reg [4:0] lines;
        integer line;
        begin
            #1000;
            lines = {prdy, rbl3, rbl2, rbl1, rbl0};
            for (line = 0; line < 5; line = line + 1) begin
                checks = checks + 1;
                if (lines[line] !== (pulled_low[line] ? 1'b0 : 1'bz)) begin
                    failed = failed + 1;
                    $display("tb_pwm_pixel: %0s: PRDY RBL3..RBL0 = %b, line %0d wrong", what, lines, line);
                end
            end
        end
    endtask

    task read_memory;
        input [8*40-1:0] what;
        input [3:0] word;
        begin
            rmre = 1'b1;
            expect_lines(what, {1'b0, word});
            rmre = 1'b0;
        end
    endtask

    task read_cycle;
        input [8*40-1:0] what;
        input fired;
        begin
            rrre = 1'b1;
            expect_lines(what, {fired, 4'b0000});
            rrre = 1'b0;
        end
    endtask

    initial begin
        // Reset, and the lines stay released while the row is not selected
        #1000;
        data = 4'b1111;
        expect_lines("unselected in reset", 5'b00000);
        rst_b = 1'b1;
        rst = 1'b0;

        // Memory follows the bus until COMP fires
        data = 4'b0101;
        read_memory("following the bus", 4'b0101);
        data = 4'b1010;
        #1000 comp = 1'b1;
        #1000 data = 4'b0110;
        read_memory("held after the fire", 4'b1010);
        expect_lines("unselected after the fire", 5'b00000);

        // R0 takes FIRED only while CCLK is high
        #1000 cclk = 1'b1;
        #1000 cclk = 1'b0;
        read_cycle("R0 set by CCLK", 1'b1);
        data = 4'b0011;
        read_memory("bus ignored after CCLK", 4'b1010);

        // RST clears the latch even with COMP high, and the memory follows the bus again
        rst_b = 1'b0;
        rst = 1'b1;
        #1000 cclk = 1'b1;
        #1000 cclk = 1'b0;
        read_cycle("R0 cleared by CCLK in reset", 1'b0);
        read_memory("following the bus in reset", 4'b0011);
        comp = 1'b0;
        rst_b = 1'b1;
        rst = 1'b0;

        // A fire while CCLK is high reaches R0 in the same cycle
        #1000 cclk = 1'b1;
        data = 4'b1000;
        #1000 comp = 1'b1;
        #1000 data = 4'b0000;
        cclk = 1'b0;
        read_cycle("R0 fired with CCLK high", 1'b1);
        read_memory("fired with CCLK high", 4'b1000);

        // COMP already high as RST falls sets the latch at once
        rst_b = 1'b0;
        rst = 1'b1;
        data = 4'b0001;
        #1000 rst_b = 1'b1;
        rst = 1'b0;
        #1000 data = 4'b0111;
        read_memory("COMP high out of reset", 4'b0001);

        $display("tb_pwm_pixel: %0d checks, %0d failed", checks, failed);
        $finish;
    end

endmodule
