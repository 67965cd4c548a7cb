// ambrez_model_tb: drives the real-number model (ambrez_model.sv) with a coherent sine or a DC
// input and writes one output code a sample to a record that meas/sndr.py reads, in the same
// format as the transistor benches' records (benches/record.py).
//
//   +params=FILE        the model's parameters (written by model/run_model.py)
//   +record=FILE        the record written
//   +samples=N          codes recorded
//   +lead=L             instants run from reset before the first recorded one (default 0)
//   +path_b_first       the first instant after reset is path B's (an odd instant), not path A's
//   either +tone_bin=B +amplitude_dbfs=A [+phase=P]:
//                       x[n] = 10^(A/20) sin(2 pi B n / N + P), n = -L .. N-1 (meas/loop.py, sine)
//   or     +dc=F        x[n] = F (a fraction of full scale)
// Prints, for the driver: the instants at which each OTA clipped.
`timescale 1ns / 1ps

module ambrez_model_tb;
  logic       clk = 1'b0;
  logic       rst = 1'b1;
  logic       first_b = 1'b0;
  real        x = 0.0;
  logic [6:0] d;
  int         code;

  ambrez_model dut (.clk(clk), .rst(rst), .first_b(first_b), .x(x), .d(d), .code(code));

  initial begin : run
    string record;
    integer fd, samples, lead, tone_bin;
    real amplitude_dbfs, phase, dc, amplitude;
    bit is_sine;
    if (!$value$plusargs("record=%s", record)) $fatal(1, "ambrez_model_tb: no +record=FILE");
    if (!$value$plusargs("samples=%d", samples) || samples < 1) $fatal(1, "ambrez_model_tb: no +samples=N");
    if (!$value$plusargs("lead=%d", lead)) lead = 0;
    first_b = $test$plusargs("path_b_first");
    if ($value$plusargs("tone_bin=%d", tone_bin)) begin
      is_sine = 1;
      if (!$value$plusargs("amplitude_dbfs=%f", amplitude_dbfs))
        $fatal(1, "ambrez_model_tb: a sine needs +amplitude_dbfs=A");
      if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
      if ($test$plusargs("dc=")) $fatal(1, "ambrez_model_tb: give a sine or a DC input, not both");
      amplitude = 10.0 ** (amplitude_dbfs / 20.0);
    end else if ($value$plusargs("dc=%f", dc)) begin
      is_sine = 0;
    end else $fatal(1, "ambrez_model_tb: no input: +tone_bin=B +amplitude_dbfs=A, or +dc=F");

    fd = $fopen(record, "w");
    if (fd == 0) $fatal(1, "ambrez_model_tb: cannot write %s", record);
    $fwrite(fd, "# ambrez output record, written by model/ambrez_model_tb.sv (the real-number model)\n");
    $fwrite(fd, "# fs_hz 20000000\n# samples %0d\n", samples);
    if (is_sine) $fwrite(fd, "# tone_bin %0d\n", tone_bin);
    else $fwrite(fd, "# dc_fraction %.6f\n", dc);

    // reset: one instant with zero states; the first instant after it is path A's
    #5 clk = 1'b1;
    #5 clk = 1'b0;
    rst = 1'b0;
    for (integer i = -lead; i < samples; i++) begin
      x = is_sine ? amplitude * $sin(2.0 * 3.141592653589793 * tone_bin * i / samples + phase) : dc;
      #5 clk = 1'b1;
      #5 clk = 1'b0;
      if (i >= 0) $fwrite(fd, "%0d\n", code);
    end
    $fclose(fd);
    $display("clipped_int1 %0d", dut.clipped1);
    $display("clipped_res2 %0d", dut.clipped2);
    $finish;
  end
endmodule
