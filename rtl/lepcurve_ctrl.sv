// lepcurve_ctrl: serial trim interface of the lepcurve reference, in the VDDD domain.
// SDI is shifted into a 20-bit register on rising SCLK, MSB first. A rising SCLK with
// LOAD high copies that register into the holding register instead of shifting, and only
// the holding register drives the trim lines, so they change once per load. RST_N clears
// both registers at once, which leaves every code at 0, the untrimmed reference.

module lepcurve_ctrl (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       load,
    input  logic       rst_n,
    output logic [7:0] trim_half,
    output logic [7:0] trim_full,
    output logic [3:0] trim_tc
);

  localparam int WIDTH = 20;

  logic [WIDTH-1:0] shift;
  logic [WIDTH-1:0] hold;

  // shift register
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) shift <= '0;
    else if (!load) shift <= {shift[WIDTH-2:0], sdi};

  // holding register
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) hold <= '0;
    else if (load) hold <= shift;

  // word: trim_tc[3] is shifted in first, trim_half[0] last
  assign {trim_tc, trim_full, trim_half} = hold;

endmodule
