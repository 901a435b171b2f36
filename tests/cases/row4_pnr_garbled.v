// Row netlist cut off inside an instance, for tests/row4/pnr_errors.sh

module row4 (CK, CK_N, x, y0, y);
  input CK, CK_N;
  input [3:0] x;
  input y0;
  output y;

  gecas16__c2nand2_1 u_pp (.A(x[0]), .B(y0), .C(CK), .CB(CK_N), .Y(
