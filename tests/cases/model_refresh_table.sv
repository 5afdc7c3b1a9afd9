module refresh_table (input logic [4:0] code, output logic [15:0] interval);
  always_comb begin
    interval = 16'd1000;
    case (code)
      5'd0: interval = 16'd1000;
      5'd1: interval = 16'd1100;
      5'd2: interval = 16'd1200;
      5'd3: interval = 16'd1300;
      5'd4: interval = 16'd1400;
      5'd5: interval = 16'd1500;
      5'd6: interval = 16'd1600;
      5'd7: interval = 16'd1700;
      5'd8: interval = 16'd1800;
      5'd9: interval = 16'd1900;
      5'd10: interval = 16'd2000;
      5'd11: interval = 16'd2100;
      5'd12: interval = 16'd2200;
      5'd13: interval = 16'd2300;
      5'd14: interval = 16'd2400;
      5'd15: interval = 16'd2500;
      5'd16: interval = 16'd2600;
      5'd17: interval = 16'd2700;
      5'd18: interval = 16'd2800;
      5'd19: interval = 16'd2900;
      5'd20: interval = 16'd3000;
      5'd21: interval = 16'd3100;
      5'd22: interval = 16'd3200;
      5'd23: interval = 16'd3300;
      5'd24: interval = 16'd3400;
      5'd25: interval = 16'd3500;
      5'd26: interval = 16'd3600;
      5'd27: interval = 16'd3700;
      5'd28: interval = 16'd3800;
      5'd29: interval = 16'd3900;
      5'd30: interval = 16'd4000;
      5'd31: interval = 16'd4100;
    endcase
  end
endmodule
