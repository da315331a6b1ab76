// Word and serial clocks, and register access

// ck_q rises with every clk_w rise and three times between
initial begin
  clk_w = 1'b0;
  ck_q = 1'b0;
  #2000;
  forever begin
    clk_w = 1'b1;
    for (int i = 0; i < 8; i++) begin
      if (i == 4) clk_w = 1'b0;
      ck_q = ~ck_q;
      #2000;
    end
  end
end

// register access on clk_w
task automatic write_register(logic [4:0] address, logic [15:0] value);
  @(negedge clk_w);
  reg_addr = address;
  reg_wdata = value;
  reg_we = 1'b1;
  @(negedge clk_w);
  reg_we = 1'b0;
  reg_addr = halsum_pkg::RegStatus;
endtask

// reg_rdata is a combinational read of reg_addr
task automatic read_register(input logic [4:0] address, output logic [15:0] value);
  reg_addr = address;
  #1;
  value = reg_rdata;
  reg_addr = halsum_pkg::RegStatus;
endtask
