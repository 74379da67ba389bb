* Coupled RLGC ladder of the DQ channel
* The fit holds from 0.3 to 16 GHz. Above about 20 GHz the loss no longer rises.
* Terminate an unused neighbour, because a port without a DC path leaves its line floating.

.subckt channel a_in a_out b_in b_out vss

* near package trace, 6 mm in 20 sections
Xa1 a_in a1_1 a1_2 a1_3 a1 a1_d vss channel_package
Xa2 a1 a2_1 a2_2 a2_3 a2 a2_d vss channel_package
Xa3 a2 a3_1 a3_2 a3_3 a3 a3_d vss channel_package
Xa4 a3 a4_1 a4_2 a4_3 a4 a4_d vss channel_package
Xa5 a4 a5_1 a5_2 a5_3 a5 a5_d vss channel_package
Xa6 a5 a6_1 a6_2 a6_3 a6 a6_d vss channel_package
Xa7 a6 a7_1 a7_2 a7_3 a7 a7_d vss channel_package
Xa8 a7 a8_1 a8_2 a8_3 a8 a8_d vss channel_package
Xa9 a8 a9_1 a9_2 a9_3 a9 a9_d vss channel_package
Xa10 a9 a10_1 a10_2 a10_3 a10 a10_d vss channel_package
Xa11 a10 a11_1 a11_2 a11_3 a11 a11_d vss channel_package
Xa12 a11 a12_1 a12_2 a12_3 a12 a12_d vss channel_package
Xa13 a12 a13_1 a13_2 a13_3 a13 a13_d vss channel_package
Xa14 a13 a14_1 a14_2 a14_3 a14 a14_d vss channel_package
Xa15 a14 a15_1 a15_2 a15_3 a15 a15_d vss channel_package
Xa16 a15 a16_1 a16_2 a16_3 a16 a16_d vss channel_package
Xa17 a16 a17_1 a17_2 a17_3 a17 a17_d vss channel_package
Xa18 a17 a18_1 a18_2 a18_3 a18 a18_d vss channel_package
Xa19 a18 a19_1 a19_2 a19_3 a19 a19_d vss channel_package
Xa20 a19 a20_1 a20_2 a20_3 a20 a20_d vss channel_package

* The neighbour has its own package traces and via, routed like the victim's.
Xb1 b_in b1_1 b1_2 b1_3 b1 b1_d vss channel_package
Xb2 b1 b2_1 b2_2 b2_3 b2 b2_d vss channel_package
Xb3 b2 b3_1 b3_2 b3_3 b3 b3_d vss channel_package
Xb4 b3 b4_1 b4_2 b4_3 b4 b4_d vss channel_package
Xb5 b4 b5_1 b5_2 b5_3 b5 b5_d vss channel_package
Xb6 b5 b6_1 b6_2 b6_3 b6 b6_d vss channel_package
Xb7 b6 b7_1 b7_2 b7_3 b7 b7_d vss channel_package
Xb8 b7 b8_1 b8_2 b8_3 b8 b8_d vss channel_package
Xb9 b8 b9_1 b9_2 b9_3 b9 b9_d vss channel_package
Xb10 b9 b10_1 b10_2 b10_3 b10 b10_d vss channel_package
Xb11 b10 b11_1 b11_2 b11_3 b11 b11_d vss channel_package
Xb12 b11 b12_1 b12_2 b12_3 b12 b12_d vss channel_package
Xb13 b12 b13_1 b13_2 b13_3 b13 b13_d vss channel_package
Xb14 b13 b14_1 b14_2 b14_3 b14 b14_d vss channel_package
Xb15 b14 b15_1 b15_2 b15_3 b15 b15_d vss channel_package
Xb16 b15 b16_1 b16_2 b16_3 b16 b16_d vss channel_package
Xb17 b16 b17_1 b17_2 b17_3 b17 b17_d vss channel_package
Xb18 b17 b18_1 b18_2 b18_3 b18 b18_d vss channel_package
Xb19 b18 b19_1 b19_2 b19_3 b19 b19_d vss channel_package
Xb20 b19 b20_1 b20_2 b20_3 b20 b20_d vss channel_package

* board trace, 5 cm in 160 sections, both lines coupled
Xab21 a20 a21_1 a21_2 a21_3 a21 a21_d b20 b21_1 b21_2 b21_3 b21 b21_d vss channel_board
Xab22 a21 a22_1 a22_2 a22_3 a22 a22_d b21 b22_1 b22_2 b22_3 b22 b22_d vss channel_board
Xab23 a22 a23_1 a23_2 a23_3 a23 a23_d b22 b23_1 b23_2 b23_3 b23 b23_d vss channel_board
Xab24 a23 a24_1 a24_2 a24_3 a24 a24_d b23 b24_1 b24_2 b24_3 b24 b24_d vss channel_board
Xab25 a24 a25_1 a25_2 a25_3 a25 a25_d b24 b25_1 b25_2 b25_3 b25 b25_d vss channel_board
Xab26 a25 a26_1 a26_2 a26_3 a26 a26_d b25 b26_1 b26_2 b26_3 b26 b26_d vss channel_board
Xab27 a26 a27_1 a27_2 a27_3 a27 a27_d b26 b27_1 b27_2 b27_3 b27 b27_d vss channel_board
Xab28 a27 a28_1 a28_2 a28_3 a28 a28_d b27 b28_1 b28_2 b28_3 b28 b28_d vss channel_board
Xab29 a28 a29_1 a29_2 a29_3 a29 a29_d b28 b29_1 b29_2 b29_3 b29 b29_d vss channel_board
Xab30 a29 a30_1 a30_2 a30_3 a30 a30_d b29 b30_1 b30_2 b30_3 b30 b30_d vss channel_board
Xab31 a30 a31_1 a31_2 a31_3 a31 a31_d b30 b31_1 b31_2 b31_3 b31 b31_d vss channel_board
Xab32 a31 a32_1 a32_2 a32_3 a32 a32_d b31 b32_1 b32_2 b32_3 b32 b32_d vss channel_board
Xab33 a32 a33_1 a33_2 a33_3 a33 a33_d b32 b33_1 b33_2 b33_3 b33 b33_d vss channel_board
Xab34 a33 a34_1 a34_2 a34_3 a34 a34_d b33 b34_1 b34_2 b34_3 b34 b34_d vss channel_board
Xab35 a34 a35_1 a35_2 a35_3 a35 a35_d b34 b35_1 b35_2 b35_3 b35 b35_d vss channel_board
Xab36 a35 a36_1 a36_2 a36_3 a36 a36_d b35 b36_1 b36_2 b36_3 b36 b36_d vss channel_board
Xab37 a36 a37_1 a37_2 a37_3 a37 a37_d b36 b37_1 b37_2 b37_3 b37 b37_d vss channel_board
Xab38 a37 a38_1 a38_2 a38_3 a38 a38_d b37 b38_1 b38_2 b38_3 b38 b38_d vss channel_board
Xab39 a38 a39_1 a39_2 a39_3 a39 a39_d b38 b39_1 b39_2 b39_3 b39 b39_d vss channel_board
Xab40 a39 a40_1 a40_2 a40_3 a40 a40_d b39 b40_1 b40_2 b40_3 b40 b40_d vss channel_board
Xab41 a40 a41_1 a41_2 a41_3 a41 a41_d b40 b41_1 b41_2 b41_3 b41 b41_d vss channel_board
Xab42 a41 a42_1 a42_2 a42_3 a42 a42_d b41 b42_1 b42_2 b42_3 b42 b42_d vss channel_board
Xab43 a42 a43_1 a43_2 a43_3 a43 a43_d b42 b43_1 b43_2 b43_3 b43 b43_d vss channel_board
Xab44 a43 a44_1 a44_2 a44_3 a44 a44_d b43 b44_1 b44_2 b44_3 b44 b44_d vss channel_board
Xab45 a44 a45_1 a45_2 a45_3 a45 a45_d b44 b45_1 b45_2 b45_3 b45 b45_d vss channel_board
Xab46 a45 a46_1 a46_2 a46_3 a46 a46_d b45 b46_1 b46_2 b46_3 b46 b46_d vss channel_board
Xab47 a46 a47_1 a47_2 a47_3 a47 a47_d b46 b47_1 b47_2 b47_3 b47 b47_d vss channel_board
Xab48 a47 a48_1 a48_2 a48_3 a48 a48_d b47 b48_1 b48_2 b48_3 b48 b48_d vss channel_board
Xab49 a48 a49_1 a49_2 a49_3 a49 a49_d b48 b49_1 b49_2 b49_3 b49 b49_d vss channel_board
Xab50 a49 a50_1 a50_2 a50_3 a50 a50_d b49 b50_1 b50_2 b50_3 b50 b50_d vss channel_board
Xab51 a50 a51_1 a51_2 a51_3 a51 a51_d b50 b51_1 b51_2 b51_3 b51 b51_d vss channel_board
Xab52 a51 a52_1 a52_2 a52_3 a52 a52_d b51 b52_1 b52_2 b52_3 b52 b52_d vss channel_board
Xab53 a52 a53_1 a53_2 a53_3 a53 a53_d b52 b53_1 b53_2 b53_3 b53 b53_d vss channel_board
Xab54 a53 a54_1 a54_2 a54_3 a54 a54_d b53 b54_1 b54_2 b54_3 b54 b54_d vss channel_board
Xab55 a54 a55_1 a55_2 a55_3 a55 a55_d b54 b55_1 b55_2 b55_3 b55 b55_d vss channel_board
Xab56 a55 a56_1 a56_2 a56_3 a56 a56_d b55 b56_1 b56_2 b56_3 b56 b56_d vss channel_board
Xab57 a56 a57_1 a57_2 a57_3 a57 a57_d b56 b57_1 b57_2 b57_3 b57 b57_d vss channel_board
Xab58 a57 a58_1 a58_2 a58_3 a58 a58_d b57 b58_1 b58_2 b58_3 b58 b58_d vss channel_board
Xab59 a58 a59_1 a59_2 a59_3 a59 a59_d b58 b59_1 b59_2 b59_3 b59 b59_d vss channel_board
Xab60 a59 a60_1 a60_2 a60_3 a60 a60_d b59 b60_1 b60_2 b60_3 b60 b60_d vss channel_board
Xab61 a60 a61_1 a61_2 a61_3 a61 a61_d b60 b61_1 b61_2 b61_3 b61 b61_d vss channel_board
Xab62 a61 a62_1 a62_2 a62_3 a62 a62_d b61 b62_1 b62_2 b62_3 b62 b62_d vss channel_board
Xab63 a62 a63_1 a63_2 a63_3 a63 a63_d b62 b63_1 b63_2 b63_3 b63 b63_d vss channel_board
Xab64 a63 a64_1 a64_2 a64_3 a64 a64_d b63 b64_1 b64_2 b64_3 b64 b64_d vss channel_board
Xab65 a64 a65_1 a65_2 a65_3 a65 a65_d b64 b65_1 b65_2 b65_3 b65 b65_d vss channel_board
Xab66 a65 a66_1 a66_2 a66_3 a66 a66_d b65 b66_1 b66_2 b66_3 b66 b66_d vss channel_board
Xab67 a66 a67_1 a67_2 a67_3 a67 a67_d b66 b67_1 b67_2 b67_3 b67 b67_d vss channel_board
Xab68 a67 a68_1 a68_2 a68_3 a68 a68_d b67 b68_1 b68_2 b68_3 b68 b68_d vss channel_board
Xab69 a68 a69_1 a69_2 a69_3 a69 a69_d b68 b69_1 b69_2 b69_3 b69 b69_d vss channel_board
Xab70 a69 a70_1 a70_2 a70_3 a70 a70_d b69 b70_1 b70_2 b70_3 b70 b70_d vss channel_board
Xab71 a70 a71_1 a71_2 a71_3 a71 a71_d b70 b71_1 b71_2 b71_3 b71 b71_d vss channel_board
Xab72 a71 a72_1 a72_2 a72_3 a72 a72_d b71 b72_1 b72_2 b72_3 b72 b72_d vss channel_board
Xab73 a72 a73_1 a73_2 a73_3 a73 a73_d b72 b73_1 b73_2 b73_3 b73 b73_d vss channel_board
Xab74 a73 a74_1 a74_2 a74_3 a74 a74_d b73 b74_1 b74_2 b74_3 b74 b74_d vss channel_board
Xab75 a74 a75_1 a75_2 a75_3 a75 a75_d b74 b75_1 b75_2 b75_3 b75 b75_d vss channel_board
Xab76 a75 a76_1 a76_2 a76_3 a76 a76_d b75 b76_1 b76_2 b76_3 b76 b76_d vss channel_board
Xab77 a76 a77_1 a77_2 a77_3 a77 a77_d b76 b77_1 b77_2 b77_3 b77 b77_d vss channel_board
Xab78 a77 a78_1 a78_2 a78_3 a78 a78_d b77 b78_1 b78_2 b78_3 b78 b78_d vss channel_board
Xab79 a78 a79_1 a79_2 a79_3 a79 a79_d b78 b79_1 b79_2 b79_3 b79 b79_d vss channel_board
Xab80 a79 a80_1 a80_2 a80_3 a80 a80_d b79 b80_1 b80_2 b80_3 b80 b80_d vss channel_board
Xab81 a80 a81_1 a81_2 a81_3 a81 a81_d b80 b81_1 b81_2 b81_3 b81 b81_d vss channel_board
Xab82 a81 a82_1 a82_2 a82_3 a82 a82_d b81 b82_1 b82_2 b82_3 b82 b82_d vss channel_board
Xab83 a82 a83_1 a83_2 a83_3 a83 a83_d b82 b83_1 b83_2 b83_3 b83 b83_d vss channel_board
Xab84 a83 a84_1 a84_2 a84_3 a84 a84_d b83 b84_1 b84_2 b84_3 b84 b84_d vss channel_board
Xab85 a84 a85_1 a85_2 a85_3 a85 a85_d b84 b85_1 b85_2 b85_3 b85 b85_d vss channel_board
Xab86 a85 a86_1 a86_2 a86_3 a86 a86_d b85 b86_1 b86_2 b86_3 b86 b86_d vss channel_board
Xab87 a86 a87_1 a87_2 a87_3 a87 a87_d b86 b87_1 b87_2 b87_3 b87 b87_d vss channel_board
Xab88 a87 a88_1 a88_2 a88_3 a88 a88_d b87 b88_1 b88_2 b88_3 b88 b88_d vss channel_board
Xab89 a88 a89_1 a89_2 a89_3 a89 a89_d b88 b89_1 b89_2 b89_3 b89 b89_d vss channel_board
Xab90 a89 a90_1 a90_2 a90_3 a90 a90_d b89 b90_1 b90_2 b90_3 b90 b90_d vss channel_board
Xab91 a90 a91_1 a91_2 a91_3 a91 a91_d b90 b91_1 b91_2 b91_3 b91 b91_d vss channel_board
Xab92 a91 a92_1 a92_2 a92_3 a92 a92_d b91 b92_1 b92_2 b92_3 b92 b92_d vss channel_board
Xab93 a92 a93_1 a93_2 a93_3 a93 a93_d b92 b93_1 b93_2 b93_3 b93 b93_d vss channel_board
Xab94 a93 a94_1 a94_2 a94_3 a94 a94_d b93 b94_1 b94_2 b94_3 b94 b94_d vss channel_board
Xab95 a94 a95_1 a95_2 a95_3 a95 a95_d b94 b95_1 b95_2 b95_3 b95 b95_d vss channel_board
Xab96 a95 a96_1 a96_2 a96_3 a96 a96_d b95 b96_1 b96_2 b96_3 b96 b96_d vss channel_board
Xab97 a96 a97_1 a97_2 a97_3 a97 a97_d b96 b97_1 b97_2 b97_3 b97 b97_d vss channel_board
Xab98 a97 a98_1 a98_2 a98_3 a98 a98_d b97 b98_1 b98_2 b98_3 b98 b98_d vss channel_board
Xab99 a98 a99_1 a99_2 a99_3 a99 a99_d b98 b99_1 b99_2 b99_3 b99 b99_d vss channel_board
Xab100 a99 a100_1 a100_2 a100_3 a100 a100_d b99 b100_1 b100_2 b100_3 b100 b100_d vss channel_board
Xab101 a100 a101_1 a101_2 a101_3 a101 a101_d b100 b101_1 b101_2 b101_3 b101 b101_d vss channel_board
Xab102 a101 a102_1 a102_2 a102_3 a102 a102_d b101 b102_1 b102_2 b102_3 b102 b102_d vss channel_board
Xab103 a102 a103_1 a103_2 a103_3 a103 a103_d b102 b103_1 b103_2 b103_3 b103 b103_d vss channel_board
Xab104 a103 a104_1 a104_2 a104_3 a104 a104_d b103 b104_1 b104_2 b104_3 b104 b104_d vss channel_board
Xab105 a104 a105_1 a105_2 a105_3 a105 a105_d b104 b105_1 b105_2 b105_3 b105 b105_d vss channel_board
Xab106 a105 a106_1 a106_2 a106_3 a106 a106_d b105 b106_1 b106_2 b106_3 b106 b106_d vss channel_board
Xab107 a106 a107_1 a107_2 a107_3 a107 a107_d b106 b107_1 b107_2 b107_3 b107 b107_d vss channel_board
Xab108 a107 a108_1 a108_2 a108_3 a108 a108_d b107 b108_1 b108_2 b108_3 b108 b108_d vss channel_board
Xab109 a108 a109_1 a109_2 a109_3 a109 a109_d b108 b109_1 b109_2 b109_3 b109 b109_d vss channel_board
Xab110 a109 a110_1 a110_2 a110_3 a110 a110_d b109 b110_1 b110_2 b110_3 b110 b110_d vss channel_board
Xab111 a110 a111_1 a111_2 a111_3 a111 a111_d b110 b111_1 b111_2 b111_3 b111 b111_d vss channel_board
Xab112 a111 a112_1 a112_2 a112_3 a112 a112_d b111 b112_1 b112_2 b112_3 b112 b112_d vss channel_board
Xab113 a112 a113_1 a113_2 a113_3 a113 a113_d b112 b113_1 b113_2 b113_3 b113 b113_d vss channel_board
Xab114 a113 a114_1 a114_2 a114_3 a114 a114_d b113 b114_1 b114_2 b114_3 b114 b114_d vss channel_board
Xab115 a114 a115_1 a115_2 a115_3 a115 a115_d b114 b115_1 b115_2 b115_3 b115 b115_d vss channel_board
Xab116 a115 a116_1 a116_2 a116_3 a116 a116_d b115 b116_1 b116_2 b116_3 b116 b116_d vss channel_board
Xab117 a116 a117_1 a117_2 a117_3 a117 a117_d b116 b117_1 b117_2 b117_3 b117 b117_d vss channel_board
Xab118 a117 a118_1 a118_2 a118_3 a118 a118_d b117 b118_1 b118_2 b118_3 b118 b118_d vss channel_board
Xab119 a118 a119_1 a119_2 a119_3 a119 a119_d b118 b119_1 b119_2 b119_3 b119 b119_d vss channel_board
Xab120 a119 a120_1 a120_2 a120_3 a120 a120_d b119 b120_1 b120_2 b120_3 b120 b120_d vss channel_board
Xab121 a120 a121_1 a121_2 a121_3 a121 a121_d b120 b121_1 b121_2 b121_3 b121 b121_d vss channel_board
Xab122 a121 a122_1 a122_2 a122_3 a122 a122_d b121 b122_1 b122_2 b122_3 b122 b122_d vss channel_board
Xab123 a122 a123_1 a123_2 a123_3 a123 a123_d b122 b123_1 b123_2 b123_3 b123 b123_d vss channel_board
Xab124 a123 a124_1 a124_2 a124_3 a124 a124_d b123 b124_1 b124_2 b124_3 b124 b124_d vss channel_board
Xab125 a124 a125_1 a125_2 a125_3 a125 a125_d b124 b125_1 b125_2 b125_3 b125 b125_d vss channel_board
Xab126 a125 a126_1 a126_2 a126_3 a126 a126_d b125 b126_1 b126_2 b126_3 b126 b126_d vss channel_board
Xab127 a126 a127_1 a127_2 a127_3 a127 a127_d b126 b127_1 b127_2 b127_3 b127 b127_d vss channel_board
Xab128 a127 a128_1 a128_2 a128_3 a128 a128_d b127 b128_1 b128_2 b128_3 b128 b128_d vss channel_board
Xab129 a128 a129_1 a129_2 a129_3 a129 a129_d b128 b129_1 b129_2 b129_3 b129 b129_d vss channel_board
Xab130 a129 a130_1 a130_2 a130_3 a130 a130_d b129 b130_1 b130_2 b130_3 b130 b130_d vss channel_board
Xab131 a130 a131_1 a131_2 a131_3 a131 a131_d b130 b131_1 b131_2 b131_3 b131 b131_d vss channel_board
Xab132 a131 a132_1 a132_2 a132_3 a132 a132_d b131 b132_1 b132_2 b132_3 b132 b132_d vss channel_board
Xab133 a132 a133_1 a133_2 a133_3 a133 a133_d b132 b133_1 b133_2 b133_3 b133 b133_d vss channel_board
Xab134 a133 a134_1 a134_2 a134_3 a134 a134_d b133 b134_1 b134_2 b134_3 b134 b134_d vss channel_board
Xab135 a134 a135_1 a135_2 a135_3 a135 a135_d b134 b135_1 b135_2 b135_3 b135 b135_d vss channel_board
Xab136 a135 a136_1 a136_2 a136_3 a136 a136_d b135 b136_1 b136_2 b136_3 b136 b136_d vss channel_board
Xab137 a136 a137_1 a137_2 a137_3 a137 a137_d b136 b137_1 b137_2 b137_3 b137 b137_d vss channel_board
Xab138 a137 a138_1 a138_2 a138_3 a138 a138_d b137 b138_1 b138_2 b138_3 b138 b138_d vss channel_board
Xab139 a138 a139_1 a139_2 a139_3 a139 a139_d b138 b139_1 b139_2 b139_3 b139 b139_d vss channel_board
Xab140 a139 a140_1 a140_2 a140_3 a140 a140_d b139 b140_1 b140_2 b140_3 b140 b140_d vss channel_board
Xab141 a140 a141_1 a141_2 a141_3 a141 a141_d b140 b141_1 b141_2 b141_3 b141 b141_d vss channel_board
Xab142 a141 a142_1 a142_2 a142_3 a142 a142_d b141 b142_1 b142_2 b142_3 b142 b142_d vss channel_board
Xab143 a142 a143_1 a143_2 a143_3 a143 a143_d b142 b143_1 b143_2 b143_3 b143 b143_d vss channel_board
Xab144 a143 a144_1 a144_2 a144_3 a144 a144_d b143 b144_1 b144_2 b144_3 b144 b144_d vss channel_board
Xab145 a144 a145_1 a145_2 a145_3 a145 a145_d b144 b145_1 b145_2 b145_3 b145 b145_d vss channel_board
Xab146 a145 a146_1 a146_2 a146_3 a146 a146_d b145 b146_1 b146_2 b146_3 b146 b146_d vss channel_board
Xab147 a146 a147_1 a147_2 a147_3 a147 a147_d b146 b147_1 b147_2 b147_3 b147 b147_d vss channel_board
Xab148 a147 a148_1 a148_2 a148_3 a148 a148_d b147 b148_1 b148_2 b148_3 b148 b148_d vss channel_board
Xab149 a148 a149_1 a149_2 a149_3 a149 a149_d b148 b149_1 b149_2 b149_3 b149 b149_d vss channel_board
Xab150 a149 a150_1 a150_2 a150_3 a150 a150_d b149 b150_1 b150_2 b150_3 b150 b150_d vss channel_board
Xab151 a150 a151_1 a151_2 a151_3 a151 a151_d b150 b151_1 b151_2 b151_3 b151 b151_d vss channel_board
Xab152 a151 a152_1 a152_2 a152_3 a152 a152_d b151 b152_1 b152_2 b152_3 b152 b152_d vss channel_board
Xab153 a152 a153_1 a153_2 a153_3 a153 a153_d b152 b153_1 b153_2 b153_3 b153 b153_d vss channel_board
Xab154 a153 a154_1 a154_2 a154_3 a154 a154_d b153 b154_1 b154_2 b154_3 b154 b154_d vss channel_board
Xab155 a154 a155_1 a155_2 a155_3 a155 a155_d b154 b155_1 b155_2 b155_3 b155 b155_d vss channel_board
Xab156 a155 a156_1 a156_2 a156_3 a156 a156_d b155 b156_1 b156_2 b156_3 b156 b156_d vss channel_board
Xab157 a156 a157_1 a157_2 a157_3 a157 a157_d b156 b157_1 b157_2 b157_3 b157 b157_d vss channel_board
Xab158 a157 a158_1 a158_2 a158_3 a158 a158_d b157 b158_1 b158_2 b158_3 b158 b158_d vss channel_board
Xab159 a158 a159_1 a159_2 a159_3 a159 a159_d b158 b159_1 b159_2 b159_3 b159 b159_d vss channel_board
Xab160 a159 a160_1 a160_2 a160_3 a160 a160_d b159 b160_1 b160_2 b160_3 b160 b160_d vss channel_board
Xab161 a160 a161_1 a161_2 a161_3 a161 a161_d b160 b161_1 b161_2 b161_3 b161 b161_d vss channel_board
Xab162 a161 a162_1 a162_2 a162_3 a162 a162_d b161 b162_1 b162_2 b162_3 b162 b162_d vss channel_board
Xab163 a162 a163_1 a163_2 a163_3 a163 a163_d b162 b163_1 b163_2 b163_3 b163 b163_d vss channel_board
Xab164 a163 a164_1 a164_2 a164_3 a164 a164_d b163 b164_1 b164_2 b164_3 b164 b164_d vss channel_board
Xab165 a164 a165_1 a165_2 a165_3 a165 a165_d b164 b165_1 b165_2 b165_3 b165 b165_d vss channel_board
Xab166 a165 a166_1 a166_2 a166_3 a166 a166_d b165 b166_1 b166_2 b166_3 b166 b166_d vss channel_board
Xab167 a166 a167_1 a167_2 a167_3 a167 a167_d b166 b167_1 b167_2 b167_3 b167 b167_d vss channel_board
Xab168 a167 a168_1 a168_2 a168_3 a168 a168_d b167 b168_1 b168_2 b168_3 b168 b168_d vss channel_board
Xab169 a168 a169_1 a169_2 a169_3 a169 a169_d b168 b169_1 b169_2 b169_3 b169 b169_d vss channel_board
Xab170 a169 a170_1 a170_2 a170_3 a170 a170_d b169 b170_1 b170_2 b170_3 b170 b170_d vss channel_board
Xab171 a170 a171_1 a171_2 a171_3 a171 a171_d b170 b171_1 b171_2 b171_3 b171 b171_d vss channel_board
Xab172 a171 a172_1 a172_2 a172_3 a172 a172_d b171 b172_1 b172_2 b172_3 b172 b172_d vss channel_board
Xab173 a172 a173_1 a173_2 a173_3 a173 a173_d b172 b173_1 b173_2 b173_3 b173 b173_d vss channel_board
Xab174 a173 a174_1 a174_2 a174_3 a174 a174_d b173 b174_1 b174_2 b174_3 b174 b174_d vss channel_board
Xab175 a174 a175_1 a175_2 a175_3 a175 a175_d b174 b175_1 b175_2 b175_3 b175 b175_d vss channel_board
Xab176 a175 a176_1 a176_2 a176_3 a176 a176_d b175 b176_1 b176_2 b176_3 b176 b176_d vss channel_board
Xab177 a176 a177_1 a177_2 a177_3 a177 a177_d b176 b177_1 b177_2 b177_3 b177 b177_d vss channel_board
Xab178 a177 a178_1 a178_2 a178_3 a178 a178_d b177 b178_1 b178_2 b178_3 b178 b178_d vss channel_board
Xab179 a178 a179_1 a179_2 a179_3 a179 a179_d b178 b179_1 b179_2 b179_3 b179 b179_d vss channel_board
Xab180 a179 a180_1 a180_2 a180_3 a180 a180_d b179 b180_1 b180_2 b180_3 b180 b180_d vss channel_board

* via with 1 mm of stub, quarter wave near 35 GHz
Cpada a180 vss 30f         $ via pad
Lbarrela a180 a_via 150p   $ 0.3 mm of barrel
Lstuba1 a_via a_stub1 63p  $ stub of 40 ohm and 6.3 ps, four sections
Cstuba1 a_stub1 vss 39.5f
Lstuba2 a_stub1 a_stub2 63p
Cstuba2 a_stub2 vss 39.5f
Lstuba3 a_stub2 a_stub3 63p
Cstuba3 a_stub3 vss 39.5f
Lstuba4 a_stub3 a_stub4 63p
Cstuba4 a_stub4 vss 39.5f

* via, neighbour
Cpadb b180 vss 30f
Lbarrelb b180 b_via 150p
Lstubb1 b_via b_stub1 63p
Cstubb1 b_stub1 vss 39.5f
Lstubb2 b_stub1 b_stub2 63p
Cstubb2 b_stub2 vss 39.5f
Lstubb3 b_stub2 b_stub3 63p
Cstubb3 b_stub3 vss 39.5f
Lstubb4 b_stub3 b_stub4 63p
Cstubb4 b_stub4 vss 39.5f

* far package trace, 6 mm in 20 sections
Xa181 a_via a181_1 a181_2 a181_3 a181 a181_d vss channel_package
Xa182 a181 a182_1 a182_2 a182_3 a182 a182_d vss channel_package
Xa183 a182 a183_1 a183_2 a183_3 a183 a183_d vss channel_package
Xa184 a183 a184_1 a184_2 a184_3 a184 a184_d vss channel_package
Xa185 a184 a185_1 a185_2 a185_3 a185 a185_d vss channel_package
Xa186 a185 a186_1 a186_2 a186_3 a186 a186_d vss channel_package
Xa187 a186 a187_1 a187_2 a187_3 a187 a187_d vss channel_package
Xa188 a187 a188_1 a188_2 a188_3 a188 a188_d vss channel_package
Xa189 a188 a189_1 a189_2 a189_3 a189 a189_d vss channel_package
Xa190 a189 a190_1 a190_2 a190_3 a190 a190_d vss channel_package
Xa191 a190 a191_1 a191_2 a191_3 a191 a191_d vss channel_package
Xa192 a191 a192_1 a192_2 a192_3 a192 a192_d vss channel_package
Xa193 a192 a193_1 a193_2 a193_3 a193 a193_d vss channel_package
Xa194 a193 a194_1 a194_2 a194_3 a194 a194_d vss channel_package
Xa195 a194 a195_1 a195_2 a195_3 a195 a195_d vss channel_package
Xa196 a195 a196_1 a196_2 a196_3 a196 a196_d vss channel_package
Xa197 a196 a197_1 a197_2 a197_3 a197 a197_d vss channel_package
Xa198 a197 a198_1 a198_2 a198_3 a198 a198_d vss channel_package
Xa199 a198 a199_1 a199_2 a199_3 a199 a199_d vss channel_package
Xa200 a199 a200_1 a200_2 a200_3 a_out a200_d vss channel_package

* far package trace, neighbour
Xb181 b_via b181_1 b181_2 b181_3 b181 b181_d vss channel_package
Xb182 b181 b182_1 b182_2 b182_3 b182 b182_d vss channel_package
Xb183 b182 b183_1 b183_2 b183_3 b183 b183_d vss channel_package
Xb184 b183 b184_1 b184_2 b184_3 b184 b184_d vss channel_package
Xb185 b184 b185_1 b185_2 b185_3 b185 b185_d vss channel_package
Xb186 b185 b186_1 b186_2 b186_3 b186 b186_d vss channel_package
Xb187 b186 b187_1 b187_2 b187_3 b187 b187_d vss channel_package
Xb188 b187 b188_1 b188_2 b188_3 b188 b188_d vss channel_package
Xb189 b188 b189_1 b189_2 b189_3 b189 b189_d vss channel_package
Xb190 b189 b190_1 b190_2 b190_3 b190 b190_d vss channel_package
Xb191 b190 b191_1 b191_2 b191_3 b191 b191_d vss channel_package
Xb192 b191 b192_1 b192_2 b192_3 b192 b192_d vss channel_package
Xb193 b192 b193_1 b193_2 b193_3 b193 b193_d vss channel_package
Xb194 b193 b194_1 b194_2 b194_3 b194 b194_d vss channel_package
Xb195 b194 b195_1 b195_2 b195_3 b195 b195_d vss channel_package
Xb196 b195 b196_1 b196_2 b196_3 b196 b196_d vss channel_package
Xb197 b196 b197_1 b197_2 b197_3 b197 b197_d vss channel_package
Xb198 b197 b198_1 b198_2 b198_3 b198 b198_d vss channel_package
Xb199 b198 b199_1 b199_2 b199_3 b199 b199_d vss channel_package
Xb200 b199 b200_1 b200_2 b200_3 b_out b200_d vss channel_package

.ends channel

* 0.3 mm of package trace, 1.80 ps at 4 GHz
.subckt channel_package in n1 n2 n3 out nd vss
Rdc in n1 21.3m            $ 0.071 ohm/mm
Lext n1 n2 75.2p           $ 50 ohm and 6.0 ps/mm at 4 GHz with the capacitors
* skin effect, 1.34 ohm/mm at 4 GHz, within 13 % of sqrt(f) from 0.5 to 16 GHz
Rskin1 n2 n3 236m
Lskin1 n2 n3 104p          $ corner 0.36 GHz
Rskin2 n3 out 835m
Lskin2 n3 out 16.6p        $ corner 8.0 GHz
* dielectric loss as one pole at 6 GHz, loss tangent 0.062 at 4 GHz (one-pole model
* of Noncoherent ASK-based RF-interconnect for off-chip communication, Section III.B)
Cground out vss 32.8f
Cdiel out nd 4.85f
Rdiel nd vss channel_package_dielectric
.ends channel_package

* 0.3125 mm of board trace, both lines, 1.87 ps at 4 GHz
.subckt channel_board a_in a1 a2 a3 a_out ad b_in b1 b2 b3 b_out bd vss
Rdca a_in a1 5.94m         $ 0.019 ohm/mm
Lexta a1 a2 85.7p          $ 50 ohm and 6.0 ps/mm at 4 GHz with the capacitors
* skin effect, 0.72 ohm/mm at 4 GHz, corners as in the package
Rskin1a a2 a3 132m
Lskin1a a2 a3 58.1p
Rskin2a a3 a_out 468m
Lskin2a a3 a_out 9.29p
* dielectric as in the package, 37.5 fF at 4 GHz including Cmutual
Cgrounda a_out vss 32.9f
Cdiela a_out ad 5.04f
Rdiela ad vss channel_board_dielectric

Rdcb b_in b1 5.94m
Lextb b1 b2 85.7p
Rskin1b b2 b3 132m
Lskin1b b2 b3 58.1p
Rskin2b b3 b_out 468m
Lskin2b b3 b_out 9.29p
Cgroundb b_out vss 32.9f
Cdielb b_out bd 5.04f
Rdielb bd vss channel_board_dielectric

* coupling, Lm/L = 0.05 of the external inductance and Cm/C = 0.03
Kab Lexta Lextb 0.05
Cmutual a_out b_out 1.13f
.ends channel_board

* The dielectric resistors take their value from these models, so that the
* channel bench can make the dielectric lossless with altermod.
.model channel_package_dielectric R(r=5.46k)
.model channel_board_dielectric R(r=5.26k)
