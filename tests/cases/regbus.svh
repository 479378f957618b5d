// ----------------------------------------------------------------------------
// regbus.svh  Register port tasks for the climb_ctrl benches
// ----------------------------------------------------------------------------
// needs refclk, addr, wdata, we, rdata in the including module

// register addresses (doc/registers.md)
localparam logic [3:0] CTRL = 4'h0, NDIV = 4'h1, STATUS = 4'h2, BAND = 4'h3,
                       TRIM = 4'h4, K_LO = 4'h5, K_HI = 4'h6, CL_LO = 4'h7,
                       CL_HI = 4'h8, CH_LO = 4'h9, CH_HI = 4'ha, LOLCNT = 4'hb;

// STATUS state codes
localparam int S_OFF = 0, S_BIAS = 1, S_VCO_ON = 2, S_SEARCH = 3, S_GAIN = 4,
               S_ACQUIRE = 5, S_LOCKED = 6, S_LOST = 7;

// driven on the falling edge, away from the sampling edge
task automatic reg_write(input logic [3:0] a, input logic [7:0] d);
  @(negedge refclk);
  addr  = a;
  wdata = d;
  we    = 1'b1;
  @(negedge refclk);
  we    = 1'b0;
endtask

task automatic reg_read(input logic [3:0] a, output logic [7:0] d);
  @(negedge refclk);
  addr = a;
  we   = 1'b0;
  @(negedge refclk);
  d = rdata;
endtask

function automatic string state_name(input int code);
  case (code)
    0: return "OFF";
    1: return "BIAS";
    2: return "VCO_ON";
    3: return "SEARCH";
    4: return "GAIN";
    5: return "ACQUIRE";
    6: return "LOCKED";
    7: return "LOST";
    default: return "?";
  endcase
endfunction
