`timescale 1ns/1ps
// tb_codes -- drives vm_encoder from a command file and prints its outputs; run by tools/encoder_codes.py.
//
//   vvp tb_codes.vvp +cmds=FILE
//
// One command a line:
//   R        reset: RST_N low for 2 ns (no clock edge), then high
//   L p a    put word (p, a) on PH/AMP with LOAD high, one rising CLK edge, LOAD low
//   W p a    put word (p, a) on PH/AMP with LOAD low, one rising CLK edge
//   P        print the outputs
// Every command but P ends with the outputs printed as
//   OUT <cmd> <p> <a> si=<b> sq=<b> ci=<bbbbbb> cq=<bbbbbb>
// in binary, so an unknown bit shows as x or z. The file ends with END.
module tb_codes;
    logic       clk = 1'b0, rst_n = 1'b1, load = 1'b0;
    logic [6:0] ph = 7'd0;
    logic [3:0] amp = 4'd0;
    logic       si, sq;
    logic [5:0] ci, cq;

    vm_encoder dut (.clk, .rst_n, .load, .ph, .amp, .si, .sq, .ci, .cq);

    task automatic edge_clk;
        #1 clk = 1'b1;
        #1 clk = 1'b0;
    endtask

    task automatic show(input string cmd, input integer p, input integer a);
        $display("OUT %s %0d %0d si=%b sq=%b ci=%b cq=%b", cmd, p, a, si, sq, ci, cq);
    endtask

    integer fd, n, p, a;
    string  path, cmd;

    initial begin
        if (!$value$plusargs("cmds=%s", path)) begin
            $display("ERROR no +cmds=FILE");
            $finish(1);
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("ERROR cannot open %s", path);
            $finish(1);
        end
        #1;
        forever begin
            n = $fscanf(fd, "%s", cmd);
            if (n != 1) begin
                $display("ERROR command file ends without END");
                $finish(1);
            end
            if (cmd == "END") begin
                $display("DONE");
                $finish(0);
            end else if (cmd == "R") begin
                rst_n = 1'b0;
                #2 rst_n = 1'b1;
                #1 show("R", 0, 0);
            end else if (cmd == "L" || cmd == "W") begin
                n = $fscanf(fd, "%d %d", p, a);
                if (n != 2) begin
                    $display("ERROR %s needs p and a", cmd);
                    $finish(1);
                end
                ph = p[6:0];
                amp = a[3:0];
                load = (cmd == "L");
                edge_clk();
                load = 1'b0;
                #1 show(cmd, p, a);
            end else if (cmd == "P") begin
                show("P", 0, 0);
            end else begin
                $display("ERROR unknown command %s", cmd);
                $finish(1);
            end
        end
    end
endmodule
