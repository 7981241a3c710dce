// Single-vector wrapper of whinchat_ctrl for ngspice's d_cosim.
module whinchat_cosim (
    // d_cosim takes each vector most significant bit first, so the instance
    // lists [clk rst_n decision] and then [sample comp_en sub9 .. sub0
    // err5 .. err0 dout9 .. dout0 dvalid fallback]. Keep each vector at 32
    // bits or fewer, because the ngspice shim reads ports with int shifts.
    input  logic [2:0]  controls,       // [2] clk, [1] rst_n, [0] decision
    output logic [29:0] outputs         // [29] sample, [28] comp_en, [27:18] sub, [17:12] err, [11:2] dout, [1] dvalid, [0] fallback
);

  logic       sample;
  logic       comp_en;
  logic [9:0] sub;
  logic [5:0] err;
  logic [9:0] dout;
  logic       dvalid;
  logic       fallback;

  whinchat_ctrl control (
      .clk      (controls[2]),
      .rst_n    (controls[1]),
      .decision (controls[0]),
      .sample   (sample),
      .comp_en  (comp_en),
      .sub      (sub),
      .err      (err),
      .dout     (dout),
      .dvalid   (dvalid),
      .fallback (fallback)
  );

  assign outputs = {sample, comp_en, sub, err, dout, dvalid, fallback};

endmodule
