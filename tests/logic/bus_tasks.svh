// Register access and state polling for the logic testbenches (included in a module body)
  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(posedge pclk);
    psel <= 1'b1; penable <= 1'b0; pwrite <= 1'b1; paddr <= address; pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(posedge pclk);
    psel <= 1'b1; penable <= 1'b0; pwrite <= 1'b0; paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    #1 data = prdata;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0;
  endtask

  task automatic wait_state(input logic [3:0] wanted, input real limit_us, output real took_us);
    logic [7:0] value;
    real start;
    start = $realtime;
    took_us = -1.0;
    while ($realtime - start < limit_us * 1000.0) begin
      read_register(4'd5, value);
      if (value[3:0] == wanted) begin
        took_us = ($realtime - start) / 1000.0;
        return;
      end
      #200;
    end
  endtask
