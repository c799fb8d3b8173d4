// Register block: control, overrides, trim constants and status
module mlc_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,

  output logic        start,
  output logic        enable,
  output logic        mode64,
  output logic        realign_en,
  output logic        band_ovr,
  output logic        icp_ovr,
  output logic        dly_ovr,
  output logic        force_ovr,
  output logic [4:0]  band_value,
  output logic [5:0]  icp_value,
  output logic [6:0]  dly_value,
  output logic [1:0]  force_value,
  output logic [11:0] k64,
  output logic [11:0] k50,

  input  logic [4:0]  band_used,
  input  logic [5:0]  icp_used,
  input  logic [6:0]  dly_used,
  input  logic [1:0]  force_used,
  input  logic [15:0] last_count,
  input  logic [7:0]  dn_sat,
  input  logic [2:0]  state,
  input  logic        lock,
  input  logic        loss_of_lock_set,
  input  logic        cal_fail,
  input  logic [1:0]  fail_reason,
  input  logic [6:0]  period,
  output logic        loss_of_lock
);

  // trim constants from model/calibration.py
  localparam logic [11:0] K64_RESET = 12'd1821;
  localparam logic [11:0] K50_RESET = 12'd1748;

  localparam logic [7:0] CTRL_RESET = 8'b0000_0110;

  logic [7:0] control;

  assign enable     = control[0];
  assign mode64     = control[1];
  assign realign_en = control[2];
  assign band_ovr   = control[4];
  assign icp_ovr    = control[5];
  assign dly_ovr    = control[6];
  assign force_ovr  = control[7];

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control      <= CTRL_RESET;
      start        <= 1'b0;
      band_value   <= 5'd16;
      icp_value    <= 6'd32;
      dly_value    <= 7'd64;
      force_value  <= 2'd0;
      k64          <= K64_RESET;
      k50          <= K50_RESET;
      loss_of_lock <= 1'b0;
    end else begin
      start <= we && addr == 4'h0 && wdata[0];
      if (loss_of_lock_set)
        loss_of_lock <= 1'b1;
      if (we) begin
        case (addr)
          4'h0: control <= {wdata[7:4], 1'b0, wdata[2:0]};
          4'h1: band_value <= wdata[4:0];
          // icp overrides below the trim's floor are clamped to it
          4'h2: icp_value <= (wdata[5:0] < 6'd20) ? 6'd20 : wdata[5:0];
          4'h3: dly_value <= wdata[6:0];
          4'h4: force_value <= wdata[1:0];
          4'h5: k64[7:0] <= wdata;
          4'h6: k64[11:8] <= wdata[3:0];
          4'h7: k50[7:0] <= wdata;
          4'h8: k50[11:8] <= wdata[3:0];
          4'hc: if (wdata[4]) loss_of_lock <= 1'b0;
          default: ;
        endcase
      end
    end
  end

  // reads, one cycle after the address
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rdata <= '0;
    else begin
      case (addr)
        4'h0: rdata <= control;
        4'h1: rdata <= {3'd0, band_used};
        4'h2: rdata <= {2'd0, icp_used};
        4'h3: rdata <= {1'b0, dly_used};
        4'h4: rdata <= {6'd0, force_used};
        4'h5: rdata <= k64[7:0];
        4'h6: rdata <= {4'd0, k64[11:8]};
        4'h7: rdata <= k50[7:0];
        4'h8: rdata <= {4'd0, k50[11:8]};
        4'h9: rdata <= last_count[7:0];
        4'ha: rdata <= last_count[15:8];
        4'hb: rdata <= dn_sat;
        4'hc: rdata <= {fail_reason, cal_fail, loss_of_lock, lock, state};
        4'hd: rdata <= {1'b0, period};
        default: rdata <= '0;
      endcase
    end
  end

endmodule
