// swpecl demonstrator (issue 7): PECL receiver -> 1.2 V logic -> 3.3 V data for the PECL
// transmitter, with the 3.3 V supply of the PECL blocks gated by HEADER_HV cells, a retained
// 3-bit mode register and isolation on every signal that leaves the switched domain.
//
// Power domains (demo.upf):
//   PD_TOP   VDD 1.2 V / VSS: the logic (INV/BUF, the RDFFR master-slave), LSHV inputs
//   PD_AO    VDDAO 1.2 V, always on: RDFFR balloons, ISOLO_X1, the headers' SLEEP drivers
//   PD_PECL  VDDH_SW = VDDH 3.3 V switched by u_hdr0..u_hdr7: PECLRX (and PECLTX/BIASREP
//            once their layouts exist; until then TXD_P/TXD_N/TX_ENPUL/TX_ENCL are the 3.3 V
//            pins they will take)
// Control (from an always-on power controller): ISO high before SLEEP high, SAVE pulse;
// wake: SLEEP low, wait for PWR_ACK (the header chain's last ACK, 3.3 V), ISO low, RESTORE pulse.
// Mode register: MODE[0] pulser enable, MODE[1] correction enable, MODE[2] standby (PECLRX
// bias off, supply on). Power pins are global (VDD, VDDAO, VDDH, VSS, VPB, VNB) but for the
// switched supply VDDH_SW, which the netlist names.
module demo (INP, INN, CLK, RESET_B, MODE, SAVE, RESTORE, SLEEP, ISO,
             RXD, TXD_P, TXD_N, TX_ENPUL, TX_ENCL, PWR_ACK);
  input INP, INN;            // 100K PECL input pair (to PECLRX)
  input CLK, RESET_B;        // mode register clock, reset (active low)
  input [2:0] MODE;          // mode register data
  input SAVE, RESTORE;       // retention control (VDDAO domain)
  input SLEEP, ISO;          // header and isolation control (VDDAO domain)
  output RXD;                // received data, 1.2 V
  output TXD_P, TXD_N;       // 3.3 V complementary data for PECLTX INP/INN
  output TX_ENPUL, TX_ENCL;  // 3.3 V PECLTX ENPUL/ENCL
  output PWR_ACK;            // the last header's ACK (3.3 V): the PECL supply is on

  wire VDDH_SW;              // switched 3.3 V supply of PD_PECL
  wire [2:0] q;              // mode register: q[0] pulser, q[1] correction, q[2] standby
  wire en_rx, se_rx, rx_y, rx_iso, d_p, d_n;
  wire [6:0] ack;

  // --- mode register: RDFFR retention flops (balloon on VDDAO) ---------------------------
  RDFFR_X1 u_mode0 (.CLK(CLK), .D(MODE[0]), .RESET_B(RESET_B), .SAVE(SAVE), .RESTORE(RESTORE), .Q(q[0]));
  RDFFR_X1 u_mode1 (.CLK(CLK), .D(MODE[1]), .RESET_B(RESET_B), .SAVE(SAVE), .RESTORE(RESTORE), .Q(q[1]));
  RDFFR_X1 u_mode2 (.CLK(CLK), .D(MODE[2]), .RESET_B(RESET_B), .SAVE(SAVE), .RESTORE(RESTORE), .Q(q[2]));

  // --- PD_PECL: the receiver on the switched 3.3 V supply ------------------------------------
  INV_X1 u_en (.A(q[2]), .Y(en_rx));
  TIELO u_se (.LO(se_rx));
  PECLRX u_rx (.INP(INP), .INN(INN), .EN(en_rx), .SE(se_rx), .Y(rx_y), .VDDH(VDDH_SW));

  // --- isolation: the only signal leaving PD_PECL, clamped to 0 on VDDAO ------------------------
  ISOLO_X1 u_iso (.A(rx_y), .ISO(ISO), .Y(rx_iso));

  // --- 1.2 V data path ------------------------------------------------------------------------
  BUF_X4 u_rxd (.A(rx_iso), .Y(RXD));
  BUF_X2 u_dp (.A(rx_iso), .Y(d_p));
  INV_X1 u_dn (.A(rx_iso), .Y(d_n));

  // --- 1.2 V -> 3.3 V (HV rows) -----------------------------------------------------------
  LSHV_X1 u_ls_p (.A(d_p), .Z(TXD_P));
  LSHV_X1 u_ls_n (.A(d_n), .Z(TXD_N));
  LSHV_X1 u_ls_pul (.A(q[0]), .Z(TX_ENPUL));
  LSHV_X1 u_ls_cl (.A(q[1]), .Z(TX_ENCL));

  // --- the 3.3 V switch: eight HEADER_HV_X16, each turned on by the ACK of the one before --------
  HEADER_HV_X16 u_hdr0 (.SLEEP(SLEEP), .ACK(ack[0]), .VDDH_SW(VDDH_SW));
  HEADER_HV_X16 u_hdr1 (.SLEEP(ack[0]), .ACK(ack[1]), .VDDH_SW(VDDH_SW));
  HEADER_HV_X16 u_hdr2 (.SLEEP(ack[1]), .ACK(ack[2]), .VDDH_SW(VDDH_SW));
  HEADER_HV_X16 u_hdr3 (.SLEEP(ack[2]), .ACK(ack[3]), .VDDH_SW(VDDH_SW));
  HEADER_HV_X16 u_hdr4 (.SLEEP(ack[3]), .ACK(ack[4]), .VDDH_SW(VDDH_SW));
  HEADER_HV_X16 u_hdr5 (.SLEEP(ack[4]), .ACK(ack[5]), .VDDH_SW(VDDH_SW));
  HEADER_HV_X16 u_hdr6 (.SLEEP(ack[5]), .ACK(ack[6]), .VDDH_SW(VDDH_SW));
  HEADER_HV_X16 u_hdr7 (.SLEEP(ack[6]), .ACK(PWR_ACK), .VDDH_SW(VDDH_SW));
endmodule
