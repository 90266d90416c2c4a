// tb_static: the model's static sweep; each line of +sweep= holds v_I and v_Q (V), each settled point
// goes to +out= as v_I, v_Q and i_out (uA). Parameters come from `KPM_PARAMS (params.svh, model/bench.py).
`timescale 1ns / 1ps
`include "params.svh"

module tb_static;
  localparam real CM = 1.4;
  localparam real SETTLE_NS = 1500.0;  // many output poles, and well past the hand-over lag

  real vip, vin, vqp, vqn, out, i_out;
  logic pd;
  kokphasemax_model `KPM_PARAMS dut (.vip(vip), .vin(vin), .vqp(vqp), .vqn(vqn), .pd(pd), .out(out), .i_out(i_out));

  string sweep_path, out_path;
  integer fin, fout, count;
  real v_i, v_q;

  initial begin
    if (!$value$plusargs("sweep=%s", sweep_path) || !$value$plusargs("out=%s", out_path)) begin
      $display("ERROR: tb_static needs +sweep= and +out=");
      $finish;
    end
    fin = $fopen(sweep_path, "r");
    fout = $fopen(out_path, "w");
    if (fin == 0 || fout == 0) begin
      $display("ERROR: cannot open %s or %s", sweep_path, out_path);
      $finish;
    end
    $fdisplay(fout, "v_i v_q i_out");
    pd = 1'b0;
    count = 0;
    while ($fscanf(fin, "%f %f\n", v_i, v_q) == 2) begin
      vip = CM + v_i / 2.0;
      vin = CM - v_i / 2.0;
      vqp = CM + v_q / 2.0;
      vqn = CM - v_q / 2.0;
      #(SETTLE_NS);
      $fdisplay(fout, "%.9e %.9e %.9e", v_i, v_q, i_out);
      count = count + 1;
    end
    if (!$feof(fin) || count == 0) $display("ERROR: unreadable line %0d of %s", count + 1, sweep_path);
    $fclose(fout);
    $finish;
  end
endmodule
