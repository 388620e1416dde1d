`timescale 1ns/1ps
// tb_reset: vm_encoder from unknown inputs through reset

module tb_reset;
    logic       clk = 1'bx, rst_n = 1'b1, load = 1'bx;
    logic [6:0] ph = 7'bx;
    logic [3:0] amp = 4'bx;
    logic       si, sq;
    logic [5:0] ci, cq;

    vm_encoder dut (.clk, .rst_n, .load, .ph, .amp, .si, .sq, .ci, .cq);

    task automatic show(input string phase);
        $display("OUT %s si=%b sq=%b ci=%b cq=%b", phase, si, sq, ci, cq);
    endtask

    initial begin
        #1 show("before");

        // assert reset, every other input unknown
        rst_n = 1'b0;
        #1 show("reset");

        // clock it while held in reset
        clk = 1'b0;
        repeat (2) begin
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            show("reset");
        end

        // release, then clock with LOAD low and the word unknown
        #1 rst_n = 1'b1;
        load = 1'b0;
        #1 show("cycle");
        repeat (8) begin
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            show("cycle");
        end

        $display("DONE");
        $finish(0);
    end
endmodule
