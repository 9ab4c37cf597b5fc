// Directed smoke test of mallard_logic around an ideal loop (development aid, not the logic bench)
`timescale 1ns / 1ps
module smoke_tb;
  logic       rst_n = 1'b1;
  logic       pclk = 1'b0, refclk = 1'b0;
  logic       ref_run = 1'b1;
  logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic       divclk, divtap, late, vlo, vhi;
  real        band_scale = 1.0;
  logic       force_late = 1'b0;
  logic       force_rail = 1'b0;

  logic [7:0] prdata;
  logic       pready, pslverr, en_bias, en_pump, preset, vwin_en, irq;
  logic [3:0] band;
  logic [1:0] range;
  logic [2:0] icp_int, icp_prop;
  logic [4:0] ratio;

  int failures = 0;
  int ratio_moves = 0;
  int ratio_moves_low = 0;

  real pclk_half = 10.0;   // ns
  real pclk_halves[4] = '{10.0, 62.5, 100.0, 125.0};
  always #(pclk_half) pclk = ~pclk;
  always begin
    #12.5;
    if (ref_run) refclk = ~refclk;
  end

  loop_model loop (
    .refclk(refclk), .en_bias(en_bias), .en_pump(en_pump), .preset(preset), .band(band),
    .range(range), .ratio(ratio), .band_scale(band_scale), .tap_shift(0), .force_late(force_late),
    .force_rail(force_rail), .divclk(divclk), .divtap(divtap), .late(late),
    .vlo(vlo), .vhi(vhi)
  );

  mallard_logic dut (
    .rst_n(rst_n), .pclk(pclk), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .refclk(refclk), .divclk(divclk), .divtap(divtap), .late(late), .vlo(vlo), .vhi(vhi),
    .en_bias(en_bias), .en_pump(en_pump), .preset(preset), .band(band), .range(range),
    .icp_int(icp_int), .icp_prop(icp_prop), .ratio(ratio), .vwin_en(vwin_en), .irq(irq)
  );

  // The ratio may only move while divclk is high (just after its rising edge)
  always @(ratio) if (rst_n) begin
    ratio_moves++;
    if (divclk !== 1'b1) ratio_moves_low++;
  end

  // STATUS.locked must never be set beside the live flag, nor ahead of the sequencer's own LOCKED
  logic watch_lock = 1'b0;
  int   locked_wrong = 0;
  always @(posedge pclk)
    if (watch_lock && dut.register_block.locked &&
        (dut.register_block.lor_live || dut.sequence_control.current != 4'd6))
      locked_wrong++;

  `include "bus_tasks.svh"

  task automatic check(input bit condition, input string what);
    if (condition) $display("pass  %s", what);
    else begin
      $display("FAIL  %s", what);
      failures++;
    end
  endtask

  task automatic restart(input int n);
    rst_n = 1'b0;
    #100;
    rst_n = 1'b1;
    #100;
    write_register(4'd1, 8'(n));
    write_register(4'd0, 8'h01);
  endtask

  initial begin
    real took;
    logic [7:0] value, held_band;
    realtime last_rise, flag_time;

    // Cold starts
    #1 rst_n = 1'b0;
    for (int k = 0; k < 4; k++) begin
      int n;
      n = (k == 0) ? 10 : (k == 1) ? 15 : (k == 2) ? 16 : 20;
      restart(n);
      wait_state(4'd6, 40.0, took);
      read_register(4'd6, value);
      check(took > 0.0, $sformatf("cold start N = %0d locked after %0.2f us, band %0d, count %0d",
                                  n, took, band, value));
      check(ratio == 5'(n), $sformatf("ratio output %0d at N = %0d", ratio, n));
    end

    // Ratio 20 -> 15 -> 16 -> 15 from lock
    for (int k = 0; k < 3; k++) begin
      int n;
      n = (k == 1) ? 16 : 15;
      write_register(4'd1, 8'(n));
      #500;
      wait_state(4'd6, 40.0, took);
      check(took > 0.0 && ratio == 5'(n), $sformatf("relocked at N = %0d, band %0d", n, band));
    end
    check(ratio_moves_low == 0, $sformatf("%0d of %0d ratio moves while divclk was low",
                                          ratio_moves_low, ratio_moves));

    // Loss of reference in lock: stop low after a falling edge, then restart
    @(negedge refclk);
    last_rise = $realtime - 12.5;
    held_band = band;
    ref_run   = 1'b0;
    locked_wrong = 0;
    watch_lock   = 1'b1;
    @(negedge en_pump or posedge loop.late);
    flag_time = $realtime;
    $display("info  pumps off %0.2f reference periods after the first missing edge",
             (flag_time - last_rise - 25.0) / 25.0);
    check((flag_time - last_rise - 25.0) / 25.0 <= 4.0, "loss of reference flagged within 4 periods");
    #2000;
    check(band == held_band, "band held while the reference is away");
    read_register(4'd4, value);
    check(value[2] == 1'b1 && value[0] == 1'b0, $sformatf("sticky lor set, locked clear (STATUS 0x%02h)", value));
    ref_run = 1'b1;
    wait_state(4'd6, 20.0, took);
    watch_lock = 1'b0;
    check(took > 0.0 && band == held_band, $sformatf("locked again %0.2f us after the reference returned", took));
    check(locked_wrong == 0, $sformatf("locked set on %0d pclk edges beside the flag or ahead of the sequencer",
                                       locked_wrong));

    // vint pinned at a compliance edge while locked: loss of lock and a new search
    read_register(4'd4, value);
    write_register(4'd0, 8'h11);
    force_rail = 1'b1;
    wait_state(4'd3, 5.0, took);
    check(took > 0.0, $sformatf("railed vint starts a new search after %0.2f us", took));
    force_rail = 1'b0;
    wait_state(4'd6, 30.0, took);
    read_register(4'd4, value);
    check(took > 0.0 && value[1], "locked again after the new search, sticky lol set");

    // Pump codes reach their outputs and read back
    write_register(4'd3, 8'h52);
    #500;
    read_register(4'd3, value);
    check(icp_int == 3'd2 && icp_prop == 3'd5 && value == 8'h52, "ICP = 0x52 gives codes 2 and 5");
    write_register(4'd3, 8'h33);

    // Invalid ratio: error response and flag, nothing else moves
    @(posedge pclk);
    psel <= 1'b1; penable <= 1'b0; pwrite <= 1'b1; paddr <= 4'd1; pwdata <= 8'd21;
    @(posedge pclk);
    penable <= 1'b1;
    #1 check(pslverr == 1'b1, "pslverr on RATIO = 21");
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
    #2000;
    read_register(4'd4, value);
    check(value[6] && !value[7] && value[0], "ratio_err set, no ratio pending, still locked");

    // A ratio written during the search restarts it at once with the new ratio
    write_register(4'd0, 8'h13);
    wait_state(4'd3, 5.0, took);
    #3000;
    write_register(4'd1, 8'd12);
    wait_state(4'd2, 1.0, took);
    check(took >= 0.0, "ratio written in SEARCH goes back to PRESET");
    wait_state(4'd6, 30.0, took);
    check(took > 0.0 && ratio == 5'd12, $sformatf("locked at N = 12, band %0d", band));
    check(ratio_moves_low == 0, $sformatf("%0d of %0d ratio moves while divclk was low",
                                          ratio_moves_low, ratio_moves));

    // Manual band in the nominal range: no search
    write_register(4'd2, 8'h1b);
    write_register(4'd0, 8'h07);
    wait_state(4'd2, 1.0, took);
    wait_state(4'd6, 10.0, took);
    check(took > 0.0 && band == 4'd11, $sformatf("manual band 11 locks without a search (band %0d)", band));
    write_register(4'd0, 8'h01);

    // A loop that never settles: two time-outs end in CAL_FAIL, never LOCKED
    force_late = 1'b1;
    write_register(4'd0, 8'h03);
    wait_state(4'd2, 1.0, took);
    wait_state(4'd6, 70.0, took);
    check(took < 0.0, "loop held off frequency never reports lock");
    read_register(4'd5, value);
    check(value[3:0] == 4'd7, $sformatf("two failed searches end in CAL_FAIL (state %0d)", value[3:0]));
    force_late = 1'b0;

    // Targets beyond the nominal range's end bands: one range move each way, then lock
    band_scale = 0.68;
    restart(20);
    wait_state(4'd6, 40.0, took);
    read_register(4'd2, value);
    check(took > 0.0 && range == 2'd2 && value == {2'b0, range, band},
          $sformatf("band 0 too slow moves to the fast range, locked after %0.2f us (BAND 0x%02h)",
                    took, value));
    band_scale = 1.3;
    restart(10);
    wait_state(4'd6, 40.0, took);
    read_register(4'd2, value);
    check(took > 0.0 && range == 2'd0 && value == {2'b0, range, band},
          $sformatf("band 15 too fast moves to the slow range, locked after %0.2f us (BAND 0x%02h)",
                    took, value));

    // Manual range and band, and range 3 refused with nothing changed
    band_scale = 1.0;
    restart(20);
    wait_state(4'd6, 40.0, took);
    write_register(4'd2, 8'h28);
    write_register(4'd0, 8'h07);
    wait_state(4'd2, 1.0, took);
    wait_state(4'd6, 10.0, took);
    read_register(4'd2, value);
    check(took > 0.0 && range == 2'd2 && band == 4'd8 && value == 8'h28,
          $sformatf("manual range 2, band 8 locks without a search (BAND 0x%02h)", value));
    @(posedge pclk);
    psel <= 1'b1; penable <= 1'b0; pwrite <= 1'b1; paddr <= 4'd2; pwdata <= 8'h35;
    @(posedge pclk);
    penable <= 1'b1;
    #1 check(pslverr == 1'b1, "pslverr on BAND = 0x35 (range 3)");
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
    write_register(4'd0, 8'h07);
    #2000;
    read_register(4'd2, value);
    check(range == 2'd2 && band == 4'd8 && value == 8'h28,
          $sformatf("refused write left range 2, band 8 in use (BAND 0x%02h)", value));
    write_register(4'd0, 8'h01);

    // Calibration that cannot succeed: target above every band, then below
    band_scale = 0.5;
    restart(20);
    wait_state(4'd7, 40.0, took);
    read_register(4'd4, value);
    check(took > 0.0 && value[3], $sformatf("target above every band ends in CAL_FAIL (band %0d)", band));
    band_scale = 2.0;
    restart(10);
    wait_state(4'd7, 40.0, took);
    read_register(4'd4, value);
    check(took > 0.0 && value[3], $sformatf("target below every band ends in CAL_FAIL (band %0d)", band));

    // Reference lost on the last edges of ACQUIRE and the first of LOCKED, with pclk at 50, 8, 5 and 4 MHz.
    // Stopped just before LOCKED, the sequencer can finish its lock count on stale counts after the
    // return and enter LOCKED before it sees the flag. Stopped on the edge that enters LOCKED, the
    // snapshot still holds ACQUIRE and sends LOCKED once the reference is back.
    band_scale = 1.0;
    foreach (pclk_halves[rate])
      for (int shift = -2; shift < 2; shift++) begin
        pclk_half = pclk_halves[rate];
        restart(20);
        if (shift < 0) wait (dut.sequence_control.current == 4'd5 && dut.sequence_control.lock_count == 6'(32 + shift));
        else          wait (dut.sequence_control.current == 4'd6);
        repeat (shift > 0 ? shift : 0) @(posedge refclk);
        ref_run      = 1'b0;
        locked_wrong = 0;
        watch_lock   = 1'b1;
        #5000;
        read_register(4'd4, value);
        check(value[2] && !value[0], $sformatf("pclk %0.0f MHz, stop %0d edges from LOCKED: STATUS 0x%02h after 5 us",
                                               500.0 / pclk_half, shift, value));
        ref_run = 1'b1;
        wait_state(4'd6, 20.0, took);
        watch_lock = 1'b0;
        check(took > 0.0 && locked_wrong == 0,
              $sformatf("pclk %0.0f MHz, stop %0d edges from LOCKED: locked again after %0.2f us, %0d pclk edges wrong",
                        500.0 / pclk_half, shift, took, locked_wrong));
      end
    pclk_half = 10.0;

    $display("smoke_failures = %0d", failures);
    $finish;
  end
endmodule
