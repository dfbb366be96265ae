// ------------------------------------------------------------------
// jb_sar_drive.sv  Line driver of one of the SAR's trim outputs
// ------------------------------------------------------------------
// A trim line runs to the eight capacitor banks of the filter, where it
// drives each bank's bit switch and inverter: on the MSB line eight 40/0.35
// lvt gates, about 1.3 pF with the wire. The SAR's own gates (a mux2_1 or an
// a21oi_1) took about 10 ns to move that line at ss_hot. In logic the driver
// is a wire; tools/sar_netlist.py keeps it a cell of its own and maps it to
// the kit's buf_4, as a flow's repair step would buffer a long net.
module jb_sar_drive (
  input  logic a,   // the SAR's trim bit
  output logic x    // the trim line
);
  assign x = a;
endmodule
