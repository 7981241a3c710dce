// Single-vector wrapper of whinchat_ctrl for ngspice's d_cosim.
module whinchat_cosim (
    // d_cosim takes each vector most significant bit first, so the instance
    // lists [clk rst_n decision calibrate trim3 .. trim0] and then [sample
    // comp_en sub9 .. sub0 err5 .. err0 trim_code3 .. trim_code0 dout9 ..
    // dout0]. The ngspice shim reads ports with int shifts, so a vector holds
    // 32 bits at most and dvalid and fallback are left out.
    input  logic [7:0]  controls,       // [7] clk, [6] rst_n, [5] decision, [4] calibrate, [3:0] trim
    output logic [31:0] outputs         // [31] sample, [30] comp_en, [29:20] sub, [19:14] err, [13:10] trim_code, [9:0] dout
);

  logic       sample;
  logic       comp_en;
  logic [9:0] sub;
  logic [5:0] err;
  logic [3:0] trim_code;
  logic [9:0] dout;

  /* verilator lint_off PINCONNECTEMPTY */
  whinchat_ctrl control (
      .clk       (controls[7]),
      .rst_n     (controls[6]),
      .decision  (controls[5]),
      .calibrate (controls[4]),
      .trim      (controls[3:0]),
      .sample    (sample),
      .comp_en   (comp_en),
      .sub       (sub),
      .err       (err),
      .trim_code (trim_code),
      .dout      (dout),
      .dvalid    (),
      .fallback  ()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  assign outputs = {sample, comp_en, sub, err, trim_code, dout};

endmodule
