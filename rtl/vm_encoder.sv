`timescale 1ns/1ps
// vm_encoder: control word to signs and DAC codes
//
// Quadrant ph[6:5] turns the first-quadrant entry (nq, ci1, cq1) by 90 deg a step, with
// V = sI*G(ci) + j*sQ*G(cq) (s = + for a sign bit 0) and V1 = G(ci1) + j*(-1)^nq*G(cq1):
//   q = 0:   0 deg  si 0       sq nq      ci ci1  cq cq1
//   q = 1:  90 deg  si 1^nq    sq 0       ci cq1  cq ci1
//   q = 2: 180 deg  si 1       sq 1^nq    ci ci1  cq cq1
//   q = 3: 270 deg  si nq      sq 1       ci cq1  cq ci1
// nq is set only near p = 0 at reduced amplitude, where the slice leads at low current.
module vm_encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [6:0] ph,
    input  logic [3:0] amp,
    output logic       si,
    output logic       sq,
    output logic [5:0] ci,
    output logic [5:0] cq
);

`include "vm_encoder_table.svh"

    localparam logic [12:0] REF_CODES = vm_table(5'd0, 4'd0);   // p = 0, a = 0: {nq, ci, cq}

    logic [12:0] pair;                      // first-quadrant {nq, ci1, cq1}
    logic        swap;                      // odd quadrant: I and Q codes trade places
    logic        nq;
    logic        si_d, sq_d;
    logic [5:0]  ci_d, cq_d;

    // first-quadrant entry
    assign pair = vm_table(ph[4:0], amp);
    assign nq   = pair[12];

    // rotate by the quadrant
    assign swap = ph[5];
    assign si_d = ph[6] ^ ph[5] ^ (ph[5] & nq);
    assign sq_d = ph[6] ^ (~ph[5] & nq);
    assign ci_d = swap ? pair[5:0]  : pair[11:6];
    assign cq_d = swap ? pair[11:6] : pair[5:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            si <= 1'b0;
            sq <= REF_CODES[12];
            ci <= REF_CODES[11:6];
            cq <= REF_CODES[5:0];
        end else if (load) begin
            si <= si_d;
            sq <= sq_d;
            ci <= ci_d;
            cq <= cq_d;
        end
    end

endmodule
