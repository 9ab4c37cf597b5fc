// Reset test: every output of mallard_logic must be known after reset with the clocks running
`timescale 1ns / 1ps
module reset_tb;
  logic       rst_n = 1'b1;
  logic       pclk = 1'b0, refclk = 1'b0, vco = 1'b0;
  logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic       late = 1'b0, vlo = 1'b0, vhi = 1'b0;
  logic       divclk, divtap;

  logic [7:0] prdata;
  logic       pready, pslverr, en_bias, en_pump, preset, vwin_en, irq;
  logic [3:0] band;
  logic [1:0] range;
  logic [2:0] icp_int, icp_prop;
  logic [4:0] ratio;

  always #10    pclk   = ~pclk;     // 50 MHz
  always #12.5  refclk = ~refclk;   // 40 MHz
  always #0.625 vco    = ~vco;      // 800 MHz

  clock_model divider (.vco(vco), .ratio(ratio), .divclk(divclk), .divtap(divtap));

  mallard_logic dut (
    .rst_n(rst_n), .pclk(pclk), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .refclk(refclk), .divclk(divclk), .divtap(divtap), .late(late), .vlo(vlo), .vhi(vhi),
    .en_bias(en_bias), .en_pump(en_pump), .preset(preset), .band(band), .range(range),
    .icp_int(icp_int), .icp_prop(icp_prop), .ratio(ratio), .vwin_en(vwin_en), .irq(irq)
  );

  // Output bits in port order
  localparam int OUTPUT_BITS = 8 + 1 + 1 + 1 + 1 + 1 + 4 + 2 + 3 + 3 + 5 + 1 + 1;
  logic [OUTPUT_BITS-1:0] outputs;
  assign outputs = {prdata, pready, pslverr, en_bias, en_pump, preset, band, range, icp_int,
                    icp_prop, ratio, vwin_en, irq};

  logic [OUTPUT_BITS-1:0] unknown_mask = '0;

  task automatic check_outputs(input string when);
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(outputs[i])) begin
        if (!unknown_mask[i]) $display("unknown output bit %0d %s", i, when);
        unknown_mask[i] = 1'b1;
      end
  endtask

  // Reads every register address after reset, so prdata is checked for each
  task automatic read_all;
    for (int address = 0; address < 16; address++) begin
      @(posedge pclk);
      psel  <= 1'b1; penable <= 1'b0; pwrite <= 1'b0; paddr <= 4'(address);
      @(posedge pclk);
      penable <= 1'b1;
      #1 check_outputs($sformatf("reading address %0d", address));
      @(posedge pclk);
      psel <= 1'b0; penable <= 1'b0;
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #200;
    check_outputs("during reset");
    @(posedge pclk);
    rst_n = 1'b1;
    #1000;
    check_outputs("1 us after reset");
    read_all();
    #500;
    check_outputs("after the reads");
    $display("reset_unknown = %0d", $countones(unknown_mask));
    $finish;
  end
endmodule
