// Loss-of-reference sweep: flag delay and false flags in lock at every ratio and divtap phase,
// and with the reference stopped at many points of the start-up and search
`timescale 1ns / 1ps
module lor_tb;
  logic       rst_n = 1'b1;
  logic       pclk = 1'b0, refclk = 1'b0;
  logic       ref_run = 1'b1;
  logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic       divclk, divtap, late, vlo, vhi;
  int         tap_shift = 0;

  logic [7:0] prdata;
  logic       pready, pslverr, en_bias, en_pump, preset, vwin_en, irq;
  logic [3:0] band;
  logic [1:0] range;
  logic [2:0] icp_int, icp_prop;
  logic [4:0] ratio;

  realtime last_rise = 0.0;
  realtime flag_time = 0.0;
  int      false_flags = 0;
  int      band_moves = 0;

  always #10 pclk = ~pclk;
  real ref_high = 12.5;   // ns; the reference duty cycle is swept at the end

  always begin
    #(refclk ? ref_high : 25.0 - ref_high);
    if (ref_run) refclk = ~refclk;
  end
  always @(posedge refclk) last_rise = $realtime;

  loop_model loop (
    .refclk(refclk), .en_bias(en_bias), .en_pump(en_pump), .preset(preset), .band(band),
    .range(range), .ratio(ratio), .band_scale(1.0), .tap_shift(tap_shift), .force_late(1'b0),
    .force_rail(1'b0), .divclk(divclk), .divtap(divtap),
    .late(late), .vlo(vlo), .vhi(vhi)
  );

  mallard_logic dut (
    .rst_n(rst_n), .pclk(pclk), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .refclk(refclk), .divclk(divclk), .divtap(divtap), .late(late), .vlo(vlo), .vhi(vhi),
    .en_bias(en_bias), .en_pump(en_pump), .preset(preset), .band(band), .range(range),
    .icp_int(icp_int), .icp_prop(icp_prop), .ratio(ratio), .vwin_en(vwin_en), .irq(irq)
  );

  always @(posedge dut.lor_flag) begin
    flag_time = $realtime;
    if (ref_run) begin
      false_flags++;
      $display("false flag at %0t, state %0d, band %0d, N %0d", $realtime, dut.state, band, ratio);
    end
  end
  always @(band) if (!ref_run) band_moves++;

  `include "bus_tasks.svh"

  // Stop the reference low after a falling edge; returns the delay in periods after the first
  // missing rising edge
  task automatic stop_and_measure(output real periods);
    @(negedge refclk);
    flag_time = 0.0;
    ref_run   = 1'b0;
    fork
      wait (flag_time > 0.0);
      #500;
    join_any
    disable fork;
    periods = (flag_time > 0.0) ? (flag_time - last_rise - 25.0) / 25.0 : 99.0;
    #1000;
    ref_run = 1'b1;
    wait (!dut.lor_flag);
  endtask

  initial begin
    real took, periods, worst_lock, worst_search;
    bit  all_sections;
    int  seed = 7;
    worst_lock   = 0.0;
    worst_search = 0.0;
    #1 rst_n = 1'b0;

    // Sections: +lock, +search, +duty (all three when none is given)
    all_sections = !$test$plusargs("lock") && !$test$plusargs("search") && !$test$plusargs("duty");

    // In lock, every ratio and four divtap phases
    if (all_sections || $test$plusargs("lock"))
    for (int n = 10; n <= 20; n++)
      for (int phase = 0; phase < 4; phase++) begin
        real worst;
        worst     = 0.0;
        tap_shift = (phase * n) / 4;
        rst_n = 1'b0;
        #100 rst_n = 1'b1;
        #100;
        write_register(4'd1, 8'(n));
        write_register(4'd0, 8'h01);
        wait_state(4'd6, 40.0, took);
        if (took < 0.0) $display("no lock at N %0d phase %0d", n, phase);
        for (int trial = 0; trial < 4; trial++) begin
          #(1000 + $urandom(seed) % 2000);
          stop_and_measure(periods);
          if (periods > worst) worst = periods;
          wait_state(4'd6, 20.0, took);
          if (took < 0.0) $display("no relock at N %0d phase %0d", n, phase);
        end
        $display("lock N %0d divtap phase %0d/4: worst flag %0.2f periods", n, phase, worst);
        $fflush;
        if (worst > worst_lock) worst_lock = worst;
      end

    // During start-up and search, at many points
    if (all_sections || $test$plusargs("search"))
    for (int k = 0; k < 4; k++) begin
      int n;
      real worst;
      n = (k == 0) ? 10 : (k == 1) ? 15 : (k == 2) ? 16 : 20;
      worst = 0.0;
      tap_shift = n / 3;
      rst_n = 1'b0;
      #100 rst_n = 1'b1;
      #100;
      write_register(4'd1, 8'(n));
      write_register(4'd0, 8'h01);
      wait (dut.state == 4'd2);
      for (int offset = 0; offset < 60; offset++) begin
        #(137.5 * offset + 12.5);
        stop_and_measure(periods);
        if (periods > worst) worst = periods;
        if (periods > 4.0) $display("slow flag %0.2f at N %0d offset %0d, state %0d band %0d",
                                    periods, n, offset, dut.state, band);
        // Late offsets reach ACQUIRE or LOCKED, which do not come back through PRESET by themselves
        write_register(4'd0, 8'h03);
        wait (dut.state == 4'd2);
      end
      $display("search N %0d: worst flag %0.2f periods", n, worst);
      $fflush;
      if (worst > worst_search) worst_search = worst;
    end

    // Good reference at 37.5% and 62.5% duty: start-up, search and 10 us of lock, no flag allowed
    if (all_sections || $test$plusargs("duty"))
    for (int k = 0; k < 8; k++) begin
      int n;
      n = (k % 4 == 0) ? 10 : (k % 4 == 1) ? 15 : (k % 4 == 2) ? 16 : 20;
      ref_high = (k < 4) ? 9.375 : 15.625;
      rst_n = 1'b0;
      #100 rst_n = 1'b1;
      #100;
      write_register(4'd1, 8'(n));
      write_register(4'd0, 8'h01);
      wait_state(4'd6, 40.0, took);
      if (took < 0.0) $display("no lock at N %0d, duty %0.0f%%", n, ref_high * 4.0);
      #10000;
    end
    ref_high = 12.5;

    $display("worst_lock_periods = %0.2f", worst_lock);
    $display("worst_search_periods = %0.2f", worst_search);
    $display("false_flags = %0d", false_flags);
    $display("band_moves_while_stopped = %0d", band_moves);
    $finish;
  end
endmodule
