// Thermometer to Gray, with the obs select on lsb

module pam4rx_decoder (
  input  logic       t_lo,
  input  logic       t_mid,
  input  logic       t_hi,
  input  logic [1:0] obs,
  output logic       msb,
  output logic       lsb
);

  always_comb begin
    msb = t_mid;
    case (obs)
      2'b00: lsb = t_lo ^ t_hi;
      2'b01: lsb = t_hi;
      2'b10: lsb = t_lo;
      default: lsb = 1'b0;
    endcase
  end

  always @(obs) assert (!$isunknown(obs)) else $fatal(1, "decoder: obs is unknown");

endmodule
