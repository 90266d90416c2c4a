// tb_records: long records of the model, too long for the transistors: amplitude steps over 30 dB, a slow
// amplitude ramp, and I steps 2 -> 20 -> 2 uA. Parameters come from `KPM_PARAMS and the drive's Gm from
// `KPM_GM_I (params.svh, model/bench.py). Lines go to +out=, one record point each:
//   step A MEAN     mean i_out (uA) over 4 whole tone periods of amplitude A, after 10 us to settle
//   ramp A MEAN     mean i_out over each tone period of a 0 -> 20 uA ramp lasting 2 ms
//   edge T I_OUT    i_out every 10 ns from 1 us before each I step to 5 us after it
`timescale 1ns / 1ps
`include "params.svh"

module tb_records;
  localparam real CM = 1.4;
  localparam real PI = 3.14159265358979;
  localparam real F_TONE_MHZ = 0.1;
  localparam real PERIOD_NS = 1.0e3 / F_TONE_MHZ;
  localparam real GM = `KPM_GM_I;  // uA/V: A uA of tone reaches the core as A uA

  real vip, vin, vqp, vqn, out, i_out;
  logic pd;
  kokphasemax_model `KPM_PARAMS dut (.vip(vip), .vin(vin), .vqp(vqp), .vqn(vqn), .pd(pd), .out(out), .i_out(i_out));

  real amp, dc_i, t0, sum, amps [0:7];
  integer fout, k, n, p;
  string out_path;

  // the I/Q drive: a tone of amplitude amp (uA) plus dc_i on I, rebuilt every nanosecond
  always #1 begin
    vip = CM + 0.5 * (amp * $cos(2.0 * PI * F_TONE_MHZ * 1.0e-3 * $realtime) + dc_i) / GM;
    vin = CM - 0.5 * (amp * $cos(2.0 * PI * F_TONE_MHZ * 1.0e-3 * $realtime) + dc_i) / GM;
    vqp = CM + 0.5 * amp * $sin(2.0 * PI * F_TONE_MHZ * 1.0e-3 * $realtime) / GM;
    vqn = CM - 0.5 * amp * $sin(2.0 * PI * F_TONE_MHZ * 1.0e-3 * $realtime) / GM;
  end

  task automatic mean_over(input real span_ns, output real mean);
    real acc;
    integer count;
    acc = 0.0;
    count = 0;
    repeat ($rtoi(span_ns)) begin
      #1 acc = acc + i_out;
      count = count + 1;
    end
    mean = acc / count;
  endtask

  initial begin
    if (!$value$plusargs("out=%s", out_path)) begin
      $display("ERROR: tb_records needs +out=");
      $finish;
    end
    fout = $fopen(out_path, "w");
    if (fout == 0) begin
      $display("ERROR: cannot open %s", out_path);
      $finish;
    end
    pd = 1'b0;
    dc_i = 0.0;
    amps[0] = 0.0; amps[1] = 0.63; amps[2] = 1.1; amps[3] = 2.0;
    amps[4] = 3.6; amps[5] = 6.3; amps[6] = 10.0; amps[7] = 20.0;

    for (k = 0; k < 8; k = k + 1) begin
      amp = amps[k];
      #10000;
      mean_over(4.0 * PERIOD_NS, sum);
      $fdisplay(fout, "step %.6g %.9e", amp, sum);
    end

    for (p = 0; p < 200; p = p + 1) begin
      // the ramp runs on through each period; the mean is at the period's middle amplitude
      sum = 0.0;
      for (n = 0; n < $rtoi(PERIOD_NS); n = n + 1) begin
        amp = 20.0 * (p * PERIOD_NS + n) / (200.0 * PERIOD_NS);
        #1 sum = sum + i_out;
      end
      $fdisplay(fout, "ramp %.6g %.9e", 20.0 * (p + 0.5) / 200.0, sum / PERIOD_NS);
    end

    amp = 0.0;
    dc_i = 2.0;
    #10000;
    for (k = 0; k < 2; k = k + 1) begin
      t0 = $realtime + 1000.0;
      for (n = 0; n < 600; n = n + 1) begin
        if ($realtime >= t0) dc_i = (k == 0) ? 20.0 : 2.0;
        $fdisplay(fout, "edge %.6g %.9e", $realtime - t0, i_out);
        #10;
      end
    end
    $fclose(fout);
    $finish;
  end
endmodule
