* Coupled RLGC ladder of the DQ channel
* The fit holds from 0.3 to 16 GHz. Above about 20 GHz the loss no longer rises.
* Terminate an unused neighbour, because a port without a DC path leaves its line floating.

.subckt channel a_in a_out b_in b_out vss

* near package trace, 6 mm in 20 sections
Xa1 a_in a1_1 a1_2 a1_3 a1 a1_d1 a1_d2 vss channel_package_1
Xa2 a1 a2_1 a2_2 a2_3 a2 a2_d1 a2_d2 vss channel_package_2
Xa3 a2 a3_1 a3_2 a3_3 a3 a3_d1 a3_d2 vss channel_package_3
Xa4 a3 a4_1 a4_2 a4_3 a4 a4_d1 a4_d2 vss channel_package_1
Xa5 a4 a5_1 a5_2 a5_3 a5 a5_d1 a5_d2 vss channel_package_2
Xa6 a5 a6_1 a6_2 a6_3 a6 a6_d1 a6_d2 vss channel_package_3
Xa7 a6 a7_1 a7_2 a7_3 a7 a7_d1 a7_d2 vss channel_package_1
Xa8 a7 a8_1 a8_2 a8_3 a8 a8_d1 a8_d2 vss channel_package_2
Xa9 a8 a9_1 a9_2 a9_3 a9 a9_d1 a9_d2 vss channel_package_3
Xa10 a9 a10_1 a10_2 a10_3 a10 a10_d1 a10_d2 vss channel_package_1
Xa11 a10 a11_1 a11_2 a11_3 a11 a11_d1 a11_d2 vss channel_package_2
Xa12 a11 a12_1 a12_2 a12_3 a12 a12_d1 a12_d2 vss channel_package_3
Xa13 a12 a13_1 a13_2 a13_3 a13 a13_d1 a13_d2 vss channel_package_1
Xa14 a13 a14_1 a14_2 a14_3 a14 a14_d1 a14_d2 vss channel_package_2
Xa15 a14 a15_1 a15_2 a15_3 a15 a15_d1 a15_d2 vss channel_package_3
Xa16 a15 a16_1 a16_2 a16_3 a16 a16_d1 a16_d2 vss channel_package_1
Xa17 a16 a17_1 a17_2 a17_3 a17 a17_d1 a17_d2 vss channel_package_2
Xa18 a17 a18_1 a18_2 a18_3 a18 a18_d1 a18_d2 vss channel_package_3
Xa19 a18 a19_1 a19_2 a19_3 a19 a19_d1 a19_d2 vss channel_package_1
Xa20 a19 a20_1 a20_2 a20_3 a20 a20_d1 a20_d2 vss channel_package_2

* The neighbour has its own package traces and via, routed like the victim's.
Xb1 b_in b1_1 b1_2 b1_3 b1 b1_d1 b1_d2 vss channel_package_1
Xb2 b1 b2_1 b2_2 b2_3 b2 b2_d1 b2_d2 vss channel_package_2
Xb3 b2 b3_1 b3_2 b3_3 b3 b3_d1 b3_d2 vss channel_package_3
Xb4 b3 b4_1 b4_2 b4_3 b4 b4_d1 b4_d2 vss channel_package_1
Xb5 b4 b5_1 b5_2 b5_3 b5 b5_d1 b5_d2 vss channel_package_2
Xb6 b5 b6_1 b6_2 b6_3 b6 b6_d1 b6_d2 vss channel_package_3
Xb7 b6 b7_1 b7_2 b7_3 b7 b7_d1 b7_d2 vss channel_package_1
Xb8 b7 b8_1 b8_2 b8_3 b8 b8_d1 b8_d2 vss channel_package_2
Xb9 b8 b9_1 b9_2 b9_3 b9 b9_d1 b9_d2 vss channel_package_3
Xb10 b9 b10_1 b10_2 b10_3 b10 b10_d1 b10_d2 vss channel_package_1
Xb11 b10 b11_1 b11_2 b11_3 b11 b11_d1 b11_d2 vss channel_package_2
Xb12 b11 b12_1 b12_2 b12_3 b12 b12_d1 b12_d2 vss channel_package_3
Xb13 b12 b13_1 b13_2 b13_3 b13 b13_d1 b13_d2 vss channel_package_1
Xb14 b13 b14_1 b14_2 b14_3 b14 b14_d1 b14_d2 vss channel_package_2
Xb15 b14 b15_1 b15_2 b15_3 b15 b15_d1 b15_d2 vss channel_package_3
Xb16 b15 b16_1 b16_2 b16_3 b16 b16_d1 b16_d2 vss channel_package_1
Xb17 b16 b17_1 b17_2 b17_3 b17 b17_d1 b17_d2 vss channel_package_2
Xb18 b17 b18_1 b18_2 b18_3 b18 b18_d1 b18_d2 vss channel_package_3
Xb19 b18 b19_1 b19_2 b19_3 b19 b19_d1 b19_d2 vss channel_package_1
Xb20 b19 b20_1 b20_2 b20_3 b20 b20_d1 b20_d2 vss channel_package_2

* board trace, 5 cm in 160 sections, both lines coupled
Xab21 a20 a21_1 a21_2 a21_3 a21 a21_d1 a21_d2 b20 b21_1 b21_2 b21_3 b21 b21_d1 b21_d2 vss channel_board_3
Xab22 a21 a22_1 a22_2 a22_3 a22 a22_d1 a22_d2 b21 b22_1 b22_2 b22_3 b22 b22_d1 b22_d2 vss channel_board_1
Xab23 a22 a23_1 a23_2 a23_3 a23 a23_d1 a23_d2 b22 b23_1 b23_2 b23_3 b23 b23_d1 b23_d2 vss channel_board_2
Xab24 a23 a24_1 a24_2 a24_3 a24 a24_d1 a24_d2 b23 b24_1 b24_2 b24_3 b24 b24_d1 b24_d2 vss channel_board_3
Xab25 a24 a25_1 a25_2 a25_3 a25 a25_d1 a25_d2 b24 b25_1 b25_2 b25_3 b25 b25_d1 b25_d2 vss channel_board_1
Xab26 a25 a26_1 a26_2 a26_3 a26 a26_d1 a26_d2 b25 b26_1 b26_2 b26_3 b26 b26_d1 b26_d2 vss channel_board_2
Xab27 a26 a27_1 a27_2 a27_3 a27 a27_d1 a27_d2 b26 b27_1 b27_2 b27_3 b27 b27_d1 b27_d2 vss channel_board_3
Xab28 a27 a28_1 a28_2 a28_3 a28 a28_d1 a28_d2 b27 b28_1 b28_2 b28_3 b28 b28_d1 b28_d2 vss channel_board_1
Xab29 a28 a29_1 a29_2 a29_3 a29 a29_d1 a29_d2 b28 b29_1 b29_2 b29_3 b29 b29_d1 b29_d2 vss channel_board_2
Xab30 a29 a30_1 a30_2 a30_3 a30 a30_d1 a30_d2 b29 b30_1 b30_2 b30_3 b30 b30_d1 b30_d2 vss channel_board_3
Xab31 a30 a31_1 a31_2 a31_3 a31 a31_d1 a31_d2 b30 b31_1 b31_2 b31_3 b31 b31_d1 b31_d2 vss channel_board_1
Xab32 a31 a32_1 a32_2 a32_3 a32 a32_d1 a32_d2 b31 b32_1 b32_2 b32_3 b32 b32_d1 b32_d2 vss channel_board_2
Xab33 a32 a33_1 a33_2 a33_3 a33 a33_d1 a33_d2 b32 b33_1 b33_2 b33_3 b33 b33_d1 b33_d2 vss channel_board_3
Xab34 a33 a34_1 a34_2 a34_3 a34 a34_d1 a34_d2 b33 b34_1 b34_2 b34_3 b34 b34_d1 b34_d2 vss channel_board_1
Xab35 a34 a35_1 a35_2 a35_3 a35 a35_d1 a35_d2 b34 b35_1 b35_2 b35_3 b35 b35_d1 b35_d2 vss channel_board_2
Xab36 a35 a36_1 a36_2 a36_3 a36 a36_d1 a36_d2 b35 b36_1 b36_2 b36_3 b36 b36_d1 b36_d2 vss channel_board_3
Xab37 a36 a37_1 a37_2 a37_3 a37 a37_d1 a37_d2 b36 b37_1 b37_2 b37_3 b37 b37_d1 b37_d2 vss channel_board_1
Xab38 a37 a38_1 a38_2 a38_3 a38 a38_d1 a38_d2 b37 b38_1 b38_2 b38_3 b38 b38_d1 b38_d2 vss channel_board_2
Xab39 a38 a39_1 a39_2 a39_3 a39 a39_d1 a39_d2 b38 b39_1 b39_2 b39_3 b39 b39_d1 b39_d2 vss channel_board_3
Xab40 a39 a40_1 a40_2 a40_3 a40 a40_d1 a40_d2 b39 b40_1 b40_2 b40_3 b40 b40_d1 b40_d2 vss channel_board_1
Xab41 a40 a41_1 a41_2 a41_3 a41 a41_d1 a41_d2 b40 b41_1 b41_2 b41_3 b41 b41_d1 b41_d2 vss channel_board_2
Xab42 a41 a42_1 a42_2 a42_3 a42 a42_d1 a42_d2 b41 b42_1 b42_2 b42_3 b42 b42_d1 b42_d2 vss channel_board_3
Xab43 a42 a43_1 a43_2 a43_3 a43 a43_d1 a43_d2 b42 b43_1 b43_2 b43_3 b43 b43_d1 b43_d2 vss channel_board_1
Xab44 a43 a44_1 a44_2 a44_3 a44 a44_d1 a44_d2 b43 b44_1 b44_2 b44_3 b44 b44_d1 b44_d2 vss channel_board_2
Xab45 a44 a45_1 a45_2 a45_3 a45 a45_d1 a45_d2 b44 b45_1 b45_2 b45_3 b45 b45_d1 b45_d2 vss channel_board_3
Xab46 a45 a46_1 a46_2 a46_3 a46 a46_d1 a46_d2 b45 b46_1 b46_2 b46_3 b46 b46_d1 b46_d2 vss channel_board_1
Xab47 a46 a47_1 a47_2 a47_3 a47 a47_d1 a47_d2 b46 b47_1 b47_2 b47_3 b47 b47_d1 b47_d2 vss channel_board_2
Xab48 a47 a48_1 a48_2 a48_3 a48 a48_d1 a48_d2 b47 b48_1 b48_2 b48_3 b48 b48_d1 b48_d2 vss channel_board_3
Xab49 a48 a49_1 a49_2 a49_3 a49 a49_d1 a49_d2 b48 b49_1 b49_2 b49_3 b49 b49_d1 b49_d2 vss channel_board_1
Xab50 a49 a50_1 a50_2 a50_3 a50 a50_d1 a50_d2 b49 b50_1 b50_2 b50_3 b50 b50_d1 b50_d2 vss channel_board_2
Xab51 a50 a51_1 a51_2 a51_3 a51 a51_d1 a51_d2 b50 b51_1 b51_2 b51_3 b51 b51_d1 b51_d2 vss channel_board_3
Xab52 a51 a52_1 a52_2 a52_3 a52 a52_d1 a52_d2 b51 b52_1 b52_2 b52_3 b52 b52_d1 b52_d2 vss channel_board_1
Xab53 a52 a53_1 a53_2 a53_3 a53 a53_d1 a53_d2 b52 b53_1 b53_2 b53_3 b53 b53_d1 b53_d2 vss channel_board_2
Xab54 a53 a54_1 a54_2 a54_3 a54 a54_d1 a54_d2 b53 b54_1 b54_2 b54_3 b54 b54_d1 b54_d2 vss channel_board_3
Xab55 a54 a55_1 a55_2 a55_3 a55 a55_d1 a55_d2 b54 b55_1 b55_2 b55_3 b55 b55_d1 b55_d2 vss channel_board_1
Xab56 a55 a56_1 a56_2 a56_3 a56 a56_d1 a56_d2 b55 b56_1 b56_2 b56_3 b56 b56_d1 b56_d2 vss channel_board_2
Xab57 a56 a57_1 a57_2 a57_3 a57 a57_d1 a57_d2 b56 b57_1 b57_2 b57_3 b57 b57_d1 b57_d2 vss channel_board_3
Xab58 a57 a58_1 a58_2 a58_3 a58 a58_d1 a58_d2 b57 b58_1 b58_2 b58_3 b58 b58_d1 b58_d2 vss channel_board_1
Xab59 a58 a59_1 a59_2 a59_3 a59 a59_d1 a59_d2 b58 b59_1 b59_2 b59_3 b59 b59_d1 b59_d2 vss channel_board_2
Xab60 a59 a60_1 a60_2 a60_3 a60 a60_d1 a60_d2 b59 b60_1 b60_2 b60_3 b60 b60_d1 b60_d2 vss channel_board_3
Xab61 a60 a61_1 a61_2 a61_3 a61 a61_d1 a61_d2 b60 b61_1 b61_2 b61_3 b61 b61_d1 b61_d2 vss channel_board_1
Xab62 a61 a62_1 a62_2 a62_3 a62 a62_d1 a62_d2 b61 b62_1 b62_2 b62_3 b62 b62_d1 b62_d2 vss channel_board_2
Xab63 a62 a63_1 a63_2 a63_3 a63 a63_d1 a63_d2 b62 b63_1 b63_2 b63_3 b63 b63_d1 b63_d2 vss channel_board_3
Xab64 a63 a64_1 a64_2 a64_3 a64 a64_d1 a64_d2 b63 b64_1 b64_2 b64_3 b64 b64_d1 b64_d2 vss channel_board_1
Xab65 a64 a65_1 a65_2 a65_3 a65 a65_d1 a65_d2 b64 b65_1 b65_2 b65_3 b65 b65_d1 b65_d2 vss channel_board_2
Xab66 a65 a66_1 a66_2 a66_3 a66 a66_d1 a66_d2 b65 b66_1 b66_2 b66_3 b66 b66_d1 b66_d2 vss channel_board_3
Xab67 a66 a67_1 a67_2 a67_3 a67 a67_d1 a67_d2 b66 b67_1 b67_2 b67_3 b67 b67_d1 b67_d2 vss channel_board_1
Xab68 a67 a68_1 a68_2 a68_3 a68 a68_d1 a68_d2 b67 b68_1 b68_2 b68_3 b68 b68_d1 b68_d2 vss channel_board_2
Xab69 a68 a69_1 a69_2 a69_3 a69 a69_d1 a69_d2 b68 b69_1 b69_2 b69_3 b69 b69_d1 b69_d2 vss channel_board_3
Xab70 a69 a70_1 a70_2 a70_3 a70 a70_d1 a70_d2 b69 b70_1 b70_2 b70_3 b70 b70_d1 b70_d2 vss channel_board_1
Xab71 a70 a71_1 a71_2 a71_3 a71 a71_d1 a71_d2 b70 b71_1 b71_2 b71_3 b71 b71_d1 b71_d2 vss channel_board_2
Xab72 a71 a72_1 a72_2 a72_3 a72 a72_d1 a72_d2 b71 b72_1 b72_2 b72_3 b72 b72_d1 b72_d2 vss channel_board_3
Xab73 a72 a73_1 a73_2 a73_3 a73 a73_d1 a73_d2 b72 b73_1 b73_2 b73_3 b73 b73_d1 b73_d2 vss channel_board_1
Xab74 a73 a74_1 a74_2 a74_3 a74 a74_d1 a74_d2 b73 b74_1 b74_2 b74_3 b74 b74_d1 b74_d2 vss channel_board_2
Xab75 a74 a75_1 a75_2 a75_3 a75 a75_d1 a75_d2 b74 b75_1 b75_2 b75_3 b75 b75_d1 b75_d2 vss channel_board_3
Xab76 a75 a76_1 a76_2 a76_3 a76 a76_d1 a76_d2 b75 b76_1 b76_2 b76_3 b76 b76_d1 b76_d2 vss channel_board_1
Xab77 a76 a77_1 a77_2 a77_3 a77 a77_d1 a77_d2 b76 b77_1 b77_2 b77_3 b77 b77_d1 b77_d2 vss channel_board_2
Xab78 a77 a78_1 a78_2 a78_3 a78 a78_d1 a78_d2 b77 b78_1 b78_2 b78_3 b78 b78_d1 b78_d2 vss channel_board_3
Xab79 a78 a79_1 a79_2 a79_3 a79 a79_d1 a79_d2 b78 b79_1 b79_2 b79_3 b79 b79_d1 b79_d2 vss channel_board_1
Xab80 a79 a80_1 a80_2 a80_3 a80 a80_d1 a80_d2 b79 b80_1 b80_2 b80_3 b80 b80_d1 b80_d2 vss channel_board_2
Xab81 a80 a81_1 a81_2 a81_3 a81 a81_d1 a81_d2 b80 b81_1 b81_2 b81_3 b81 b81_d1 b81_d2 vss channel_board_3
Xab82 a81 a82_1 a82_2 a82_3 a82 a82_d1 a82_d2 b81 b82_1 b82_2 b82_3 b82 b82_d1 b82_d2 vss channel_board_1
Xab83 a82 a83_1 a83_2 a83_3 a83 a83_d1 a83_d2 b82 b83_1 b83_2 b83_3 b83 b83_d1 b83_d2 vss channel_board_2
Xab84 a83 a84_1 a84_2 a84_3 a84 a84_d1 a84_d2 b83 b84_1 b84_2 b84_3 b84 b84_d1 b84_d2 vss channel_board_3
Xab85 a84 a85_1 a85_2 a85_3 a85 a85_d1 a85_d2 b84 b85_1 b85_2 b85_3 b85 b85_d1 b85_d2 vss channel_board_1
Xab86 a85 a86_1 a86_2 a86_3 a86 a86_d1 a86_d2 b85 b86_1 b86_2 b86_3 b86 b86_d1 b86_d2 vss channel_board_2
Xab87 a86 a87_1 a87_2 a87_3 a87 a87_d1 a87_d2 b86 b87_1 b87_2 b87_3 b87 b87_d1 b87_d2 vss channel_board_3
Xab88 a87 a88_1 a88_2 a88_3 a88 a88_d1 a88_d2 b87 b88_1 b88_2 b88_3 b88 b88_d1 b88_d2 vss channel_board_1
Xab89 a88 a89_1 a89_2 a89_3 a89 a89_d1 a89_d2 b88 b89_1 b89_2 b89_3 b89 b89_d1 b89_d2 vss channel_board_2
Xab90 a89 a90_1 a90_2 a90_3 a90 a90_d1 a90_d2 b89 b90_1 b90_2 b90_3 b90 b90_d1 b90_d2 vss channel_board_3
Xab91 a90 a91_1 a91_2 a91_3 a91 a91_d1 a91_d2 b90 b91_1 b91_2 b91_3 b91 b91_d1 b91_d2 vss channel_board_1
Xab92 a91 a92_1 a92_2 a92_3 a92 a92_d1 a92_d2 b91 b92_1 b92_2 b92_3 b92 b92_d1 b92_d2 vss channel_board_2
Xab93 a92 a93_1 a93_2 a93_3 a93 a93_d1 a93_d2 b92 b93_1 b93_2 b93_3 b93 b93_d1 b93_d2 vss channel_board_3
Xab94 a93 a94_1 a94_2 a94_3 a94 a94_d1 a94_d2 b93 b94_1 b94_2 b94_3 b94 b94_d1 b94_d2 vss channel_board_1
Xab95 a94 a95_1 a95_2 a95_3 a95 a95_d1 a95_d2 b94 b95_1 b95_2 b95_3 b95 b95_d1 b95_d2 vss channel_board_2
Xab96 a95 a96_1 a96_2 a96_3 a96 a96_d1 a96_d2 b95 b96_1 b96_2 b96_3 b96 b96_d1 b96_d2 vss channel_board_3
Xab97 a96 a97_1 a97_2 a97_3 a97 a97_d1 a97_d2 b96 b97_1 b97_2 b97_3 b97 b97_d1 b97_d2 vss channel_board_1
Xab98 a97 a98_1 a98_2 a98_3 a98 a98_d1 a98_d2 b97 b98_1 b98_2 b98_3 b98 b98_d1 b98_d2 vss channel_board_2
Xab99 a98 a99_1 a99_2 a99_3 a99 a99_d1 a99_d2 b98 b99_1 b99_2 b99_3 b99 b99_d1 b99_d2 vss channel_board_3
Xab100 a99 a100_1 a100_2 a100_3 a100 a100_d1 a100_d2 b99 b100_1 b100_2 b100_3 b100 b100_d1 b100_d2 vss channel_board_1
Xab101 a100 a101_1 a101_2 a101_3 a101 a101_d1 a101_d2 b100 b101_1 b101_2 b101_3 b101 b101_d1 b101_d2 vss channel_board_2
Xab102 a101 a102_1 a102_2 a102_3 a102 a102_d1 a102_d2 b101 b102_1 b102_2 b102_3 b102 b102_d1 b102_d2 vss channel_board_3
Xab103 a102 a103_1 a103_2 a103_3 a103 a103_d1 a103_d2 b102 b103_1 b103_2 b103_3 b103 b103_d1 b103_d2 vss channel_board_1
Xab104 a103 a104_1 a104_2 a104_3 a104 a104_d1 a104_d2 b103 b104_1 b104_2 b104_3 b104 b104_d1 b104_d2 vss channel_board_2
Xab105 a104 a105_1 a105_2 a105_3 a105 a105_d1 a105_d2 b104 b105_1 b105_2 b105_3 b105 b105_d1 b105_d2 vss channel_board_3
Xab106 a105 a106_1 a106_2 a106_3 a106 a106_d1 a106_d2 b105 b106_1 b106_2 b106_3 b106 b106_d1 b106_d2 vss channel_board_1
Xab107 a106 a107_1 a107_2 a107_3 a107 a107_d1 a107_d2 b106 b107_1 b107_2 b107_3 b107 b107_d1 b107_d2 vss channel_board_2
Xab108 a107 a108_1 a108_2 a108_3 a108 a108_d1 a108_d2 b107 b108_1 b108_2 b108_3 b108 b108_d1 b108_d2 vss channel_board_3
Xab109 a108 a109_1 a109_2 a109_3 a109 a109_d1 a109_d2 b108 b109_1 b109_2 b109_3 b109 b109_d1 b109_d2 vss channel_board_1
Xab110 a109 a110_1 a110_2 a110_3 a110 a110_d1 a110_d2 b109 b110_1 b110_2 b110_3 b110 b110_d1 b110_d2 vss channel_board_2
Xab111 a110 a111_1 a111_2 a111_3 a111 a111_d1 a111_d2 b110 b111_1 b111_2 b111_3 b111 b111_d1 b111_d2 vss channel_board_3
Xab112 a111 a112_1 a112_2 a112_3 a112 a112_d1 a112_d2 b111 b112_1 b112_2 b112_3 b112 b112_d1 b112_d2 vss channel_board_1
Xab113 a112 a113_1 a113_2 a113_3 a113 a113_d1 a113_d2 b112 b113_1 b113_2 b113_3 b113 b113_d1 b113_d2 vss channel_board_2
Xab114 a113 a114_1 a114_2 a114_3 a114 a114_d1 a114_d2 b113 b114_1 b114_2 b114_3 b114 b114_d1 b114_d2 vss channel_board_3
Xab115 a114 a115_1 a115_2 a115_3 a115 a115_d1 a115_d2 b114 b115_1 b115_2 b115_3 b115 b115_d1 b115_d2 vss channel_board_1
Xab116 a115 a116_1 a116_2 a116_3 a116 a116_d1 a116_d2 b115 b116_1 b116_2 b116_3 b116 b116_d1 b116_d2 vss channel_board_2
Xab117 a116 a117_1 a117_2 a117_3 a117 a117_d1 a117_d2 b116 b117_1 b117_2 b117_3 b117 b117_d1 b117_d2 vss channel_board_3
Xab118 a117 a118_1 a118_2 a118_3 a118 a118_d1 a118_d2 b117 b118_1 b118_2 b118_3 b118 b118_d1 b118_d2 vss channel_board_1
Xab119 a118 a119_1 a119_2 a119_3 a119 a119_d1 a119_d2 b118 b119_1 b119_2 b119_3 b119 b119_d1 b119_d2 vss channel_board_2
Xab120 a119 a120_1 a120_2 a120_3 a120 a120_d1 a120_d2 b119 b120_1 b120_2 b120_3 b120 b120_d1 b120_d2 vss channel_board_3
Xab121 a120 a121_1 a121_2 a121_3 a121 a121_d1 a121_d2 b120 b121_1 b121_2 b121_3 b121 b121_d1 b121_d2 vss channel_board_1
Xab122 a121 a122_1 a122_2 a122_3 a122 a122_d1 a122_d2 b121 b122_1 b122_2 b122_3 b122 b122_d1 b122_d2 vss channel_board_2
Xab123 a122 a123_1 a123_2 a123_3 a123 a123_d1 a123_d2 b122 b123_1 b123_2 b123_3 b123 b123_d1 b123_d2 vss channel_board_3
Xab124 a123 a124_1 a124_2 a124_3 a124 a124_d1 a124_d2 b123 b124_1 b124_2 b124_3 b124 b124_d1 b124_d2 vss channel_board_1
Xab125 a124 a125_1 a125_2 a125_3 a125 a125_d1 a125_d2 b124 b125_1 b125_2 b125_3 b125 b125_d1 b125_d2 vss channel_board_2
Xab126 a125 a126_1 a126_2 a126_3 a126 a126_d1 a126_d2 b125 b126_1 b126_2 b126_3 b126 b126_d1 b126_d2 vss channel_board_3
Xab127 a126 a127_1 a127_2 a127_3 a127 a127_d1 a127_d2 b126 b127_1 b127_2 b127_3 b127 b127_d1 b127_d2 vss channel_board_1
Xab128 a127 a128_1 a128_2 a128_3 a128 a128_d1 a128_d2 b127 b128_1 b128_2 b128_3 b128 b128_d1 b128_d2 vss channel_board_2
Xab129 a128 a129_1 a129_2 a129_3 a129 a129_d1 a129_d2 b128 b129_1 b129_2 b129_3 b129 b129_d1 b129_d2 vss channel_board_3
Xab130 a129 a130_1 a130_2 a130_3 a130 a130_d1 a130_d2 b129 b130_1 b130_2 b130_3 b130 b130_d1 b130_d2 vss channel_board_1
Xab131 a130 a131_1 a131_2 a131_3 a131 a131_d1 a131_d2 b130 b131_1 b131_2 b131_3 b131 b131_d1 b131_d2 vss channel_board_2
Xab132 a131 a132_1 a132_2 a132_3 a132 a132_d1 a132_d2 b131 b132_1 b132_2 b132_3 b132 b132_d1 b132_d2 vss channel_board_3
Xab133 a132 a133_1 a133_2 a133_3 a133 a133_d1 a133_d2 b132 b133_1 b133_2 b133_3 b133 b133_d1 b133_d2 vss channel_board_1
Xab134 a133 a134_1 a134_2 a134_3 a134 a134_d1 a134_d2 b133 b134_1 b134_2 b134_3 b134 b134_d1 b134_d2 vss channel_board_2
Xab135 a134 a135_1 a135_2 a135_3 a135 a135_d1 a135_d2 b134 b135_1 b135_2 b135_3 b135 b135_d1 b135_d2 vss channel_board_3
Xab136 a135 a136_1 a136_2 a136_3 a136 a136_d1 a136_d2 b135 b136_1 b136_2 b136_3 b136 b136_d1 b136_d2 vss channel_board_1
Xab137 a136 a137_1 a137_2 a137_3 a137 a137_d1 a137_d2 b136 b137_1 b137_2 b137_3 b137 b137_d1 b137_d2 vss channel_board_2
Xab138 a137 a138_1 a138_2 a138_3 a138 a138_d1 a138_d2 b137 b138_1 b138_2 b138_3 b138 b138_d1 b138_d2 vss channel_board_3
Xab139 a138 a139_1 a139_2 a139_3 a139 a139_d1 a139_d2 b138 b139_1 b139_2 b139_3 b139 b139_d1 b139_d2 vss channel_board_1
Xab140 a139 a140_1 a140_2 a140_3 a140 a140_d1 a140_d2 b139 b140_1 b140_2 b140_3 b140 b140_d1 b140_d2 vss channel_board_2
Xab141 a140 a141_1 a141_2 a141_3 a141 a141_d1 a141_d2 b140 b141_1 b141_2 b141_3 b141 b141_d1 b141_d2 vss channel_board_3
Xab142 a141 a142_1 a142_2 a142_3 a142 a142_d1 a142_d2 b141 b142_1 b142_2 b142_3 b142 b142_d1 b142_d2 vss channel_board_1
Xab143 a142 a143_1 a143_2 a143_3 a143 a143_d1 a143_d2 b142 b143_1 b143_2 b143_3 b143 b143_d1 b143_d2 vss channel_board_2
Xab144 a143 a144_1 a144_2 a144_3 a144 a144_d1 a144_d2 b143 b144_1 b144_2 b144_3 b144 b144_d1 b144_d2 vss channel_board_3
Xab145 a144 a145_1 a145_2 a145_3 a145 a145_d1 a145_d2 b144 b145_1 b145_2 b145_3 b145 b145_d1 b145_d2 vss channel_board_1
Xab146 a145 a146_1 a146_2 a146_3 a146 a146_d1 a146_d2 b145 b146_1 b146_2 b146_3 b146 b146_d1 b146_d2 vss channel_board_2
Xab147 a146 a147_1 a147_2 a147_3 a147 a147_d1 a147_d2 b146 b147_1 b147_2 b147_3 b147 b147_d1 b147_d2 vss channel_board_3
Xab148 a147 a148_1 a148_2 a148_3 a148 a148_d1 a148_d2 b147 b148_1 b148_2 b148_3 b148 b148_d1 b148_d2 vss channel_board_1
Xab149 a148 a149_1 a149_2 a149_3 a149 a149_d1 a149_d2 b148 b149_1 b149_2 b149_3 b149 b149_d1 b149_d2 vss channel_board_2
Xab150 a149 a150_1 a150_2 a150_3 a150 a150_d1 a150_d2 b149 b150_1 b150_2 b150_3 b150 b150_d1 b150_d2 vss channel_board_3
Xab151 a150 a151_1 a151_2 a151_3 a151 a151_d1 a151_d2 b150 b151_1 b151_2 b151_3 b151 b151_d1 b151_d2 vss channel_board_1
Xab152 a151 a152_1 a152_2 a152_3 a152 a152_d1 a152_d2 b151 b152_1 b152_2 b152_3 b152 b152_d1 b152_d2 vss channel_board_2
Xab153 a152 a153_1 a153_2 a153_3 a153 a153_d1 a153_d2 b152 b153_1 b153_2 b153_3 b153 b153_d1 b153_d2 vss channel_board_3
Xab154 a153 a154_1 a154_2 a154_3 a154 a154_d1 a154_d2 b153 b154_1 b154_2 b154_3 b154 b154_d1 b154_d2 vss channel_board_1
Xab155 a154 a155_1 a155_2 a155_3 a155 a155_d1 a155_d2 b154 b155_1 b155_2 b155_3 b155 b155_d1 b155_d2 vss channel_board_2
Xab156 a155 a156_1 a156_2 a156_3 a156 a156_d1 a156_d2 b155 b156_1 b156_2 b156_3 b156 b156_d1 b156_d2 vss channel_board_3
Xab157 a156 a157_1 a157_2 a157_3 a157 a157_d1 a157_d2 b156 b157_1 b157_2 b157_3 b157 b157_d1 b157_d2 vss channel_board_1
Xab158 a157 a158_1 a158_2 a158_3 a158 a158_d1 a158_d2 b157 b158_1 b158_2 b158_3 b158 b158_d1 b158_d2 vss channel_board_2
Xab159 a158 a159_1 a159_2 a159_3 a159 a159_d1 a159_d2 b158 b159_1 b159_2 b159_3 b159 b159_d1 b159_d2 vss channel_board_3
Xab160 a159 a160_1 a160_2 a160_3 a160 a160_d1 a160_d2 b159 b160_1 b160_2 b160_3 b160 b160_d1 b160_d2 vss channel_board_1
Xab161 a160 a161_1 a161_2 a161_3 a161 a161_d1 a161_d2 b160 b161_1 b161_2 b161_3 b161 b161_d1 b161_d2 vss channel_board_2
Xab162 a161 a162_1 a162_2 a162_3 a162 a162_d1 a162_d2 b161 b162_1 b162_2 b162_3 b162 b162_d1 b162_d2 vss channel_board_3
Xab163 a162 a163_1 a163_2 a163_3 a163 a163_d1 a163_d2 b162 b163_1 b163_2 b163_3 b163 b163_d1 b163_d2 vss channel_board_1
Xab164 a163 a164_1 a164_2 a164_3 a164 a164_d1 a164_d2 b163 b164_1 b164_2 b164_3 b164 b164_d1 b164_d2 vss channel_board_2
Xab165 a164 a165_1 a165_2 a165_3 a165 a165_d1 a165_d2 b164 b165_1 b165_2 b165_3 b165 b165_d1 b165_d2 vss channel_board_3
Xab166 a165 a166_1 a166_2 a166_3 a166 a166_d1 a166_d2 b165 b166_1 b166_2 b166_3 b166 b166_d1 b166_d2 vss channel_board_1
Xab167 a166 a167_1 a167_2 a167_3 a167 a167_d1 a167_d2 b166 b167_1 b167_2 b167_3 b167 b167_d1 b167_d2 vss channel_board_2
Xab168 a167 a168_1 a168_2 a168_3 a168 a168_d1 a168_d2 b167 b168_1 b168_2 b168_3 b168 b168_d1 b168_d2 vss channel_board_3
Xab169 a168 a169_1 a169_2 a169_3 a169 a169_d1 a169_d2 b168 b169_1 b169_2 b169_3 b169 b169_d1 b169_d2 vss channel_board_1
Xab170 a169 a170_1 a170_2 a170_3 a170 a170_d1 a170_d2 b169 b170_1 b170_2 b170_3 b170 b170_d1 b170_d2 vss channel_board_2
Xab171 a170 a171_1 a171_2 a171_3 a171 a171_d1 a171_d2 b170 b171_1 b171_2 b171_3 b171 b171_d1 b171_d2 vss channel_board_3
Xab172 a171 a172_1 a172_2 a172_3 a172 a172_d1 a172_d2 b171 b172_1 b172_2 b172_3 b172 b172_d1 b172_d2 vss channel_board_1
Xab173 a172 a173_1 a173_2 a173_3 a173 a173_d1 a173_d2 b172 b173_1 b173_2 b173_3 b173 b173_d1 b173_d2 vss channel_board_2
Xab174 a173 a174_1 a174_2 a174_3 a174 a174_d1 a174_d2 b173 b174_1 b174_2 b174_3 b174 b174_d1 b174_d2 vss channel_board_3
Xab175 a174 a175_1 a175_2 a175_3 a175 a175_d1 a175_d2 b174 b175_1 b175_2 b175_3 b175 b175_d1 b175_d2 vss channel_board_1
Xab176 a175 a176_1 a176_2 a176_3 a176 a176_d1 a176_d2 b175 b176_1 b176_2 b176_3 b176 b176_d1 b176_d2 vss channel_board_2
Xab177 a176 a177_1 a177_2 a177_3 a177 a177_d1 a177_d2 b176 b177_1 b177_2 b177_3 b177 b177_d1 b177_d2 vss channel_board_3
Xab178 a177 a178_1 a178_2 a178_3 a178 a178_d1 a178_d2 b177 b178_1 b178_2 b178_3 b178 b178_d1 b178_d2 vss channel_board_1
Xab179 a178 a179_1 a179_2 a179_3 a179 a179_d1 a179_d2 b178 b179_1 b179_2 b179_3 b179 b179_d1 b179_d2 vss channel_board_2
Xab180 a179 a180_1 a180_2 a180_3 a180 a180_d1 a180_d2 b179 b180_1 b180_2 b180_3 b180 b180_d1 b180_d2 vss channel_board_3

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
Xa181 a_via a181_1 a181_2 a181_3 a181 a181_d1 a181_d2 vss channel_package_1
Xa182 a181 a182_1 a182_2 a182_3 a182 a182_d1 a182_d2 vss channel_package_2
Xa183 a182 a183_1 a183_2 a183_3 a183 a183_d1 a183_d2 vss channel_package_3
Xa184 a183 a184_1 a184_2 a184_3 a184 a184_d1 a184_d2 vss channel_package_1
Xa185 a184 a185_1 a185_2 a185_3 a185 a185_d1 a185_d2 vss channel_package_2
Xa186 a185 a186_1 a186_2 a186_3 a186 a186_d1 a186_d2 vss channel_package_3
Xa187 a186 a187_1 a187_2 a187_3 a187 a187_d1 a187_d2 vss channel_package_1
Xa188 a187 a188_1 a188_2 a188_3 a188 a188_d1 a188_d2 vss channel_package_2
Xa189 a188 a189_1 a189_2 a189_3 a189 a189_d1 a189_d2 vss channel_package_3
Xa190 a189 a190_1 a190_2 a190_3 a190 a190_d1 a190_d2 vss channel_package_1
Xa191 a190 a191_1 a191_2 a191_3 a191 a191_d1 a191_d2 vss channel_package_2
Xa192 a191 a192_1 a192_2 a192_3 a192 a192_d1 a192_d2 vss channel_package_3
Xa193 a192 a193_1 a193_2 a193_3 a193 a193_d1 a193_d2 vss channel_package_1
Xa194 a193 a194_1 a194_2 a194_3 a194 a194_d1 a194_d2 vss channel_package_2
Xa195 a194 a195_1 a195_2 a195_3 a195 a195_d1 a195_d2 vss channel_package_3
Xa196 a195 a196_1 a196_2 a196_3 a196 a196_d1 a196_d2 vss channel_package_1
Xa197 a196 a197_1 a197_2 a197_3 a197 a197_d1 a197_d2 vss channel_package_2
Xa198 a197 a198_1 a198_2 a198_3 a198 a198_d1 a198_d2 vss channel_package_3
Xa199 a198 a199_1 a199_2 a199_3 a199 a199_d1 a199_d2 vss channel_package_1
Xa200 a199 a200_1 a200_2 a200_3 a_out a200_d1 a200_d2 vss channel_package_2

* far package trace, neighbour
Xb181 b_via b181_1 b181_2 b181_3 b181 b181_d1 b181_d2 vss channel_package_1
Xb182 b181 b182_1 b182_2 b182_3 b182 b182_d1 b182_d2 vss channel_package_2
Xb183 b182 b183_1 b183_2 b183_3 b183 b183_d1 b183_d2 vss channel_package_3
Xb184 b183 b184_1 b184_2 b184_3 b184 b184_d1 b184_d2 vss channel_package_1
Xb185 b184 b185_1 b185_2 b185_3 b185 b185_d1 b185_d2 vss channel_package_2
Xb186 b185 b186_1 b186_2 b186_3 b186 b186_d1 b186_d2 vss channel_package_3
Xb187 b186 b187_1 b187_2 b187_3 b187 b187_d1 b187_d2 vss channel_package_1
Xb188 b187 b188_1 b188_2 b188_3 b188 b188_d1 b188_d2 vss channel_package_2
Xb189 b188 b189_1 b189_2 b189_3 b189 b189_d1 b189_d2 vss channel_package_3
Xb190 b189 b190_1 b190_2 b190_3 b190 b190_d1 b190_d2 vss channel_package_1
Xb191 b190 b191_1 b191_2 b191_3 b191 b191_d1 b191_d2 vss channel_package_2
Xb192 b191 b192_1 b192_2 b192_3 b192 b192_d1 b192_d2 vss channel_package_3
Xb193 b192 b193_1 b193_2 b193_3 b193 b193_d1 b193_d2 vss channel_package_1
Xb194 b193 b194_1 b194_2 b194_3 b194 b194_d1 b194_d2 vss channel_package_2
Xb195 b194 b195_1 b195_2 b195_3 b195 b195_d1 b195_d2 vss channel_package_3
Xb196 b195 b196_1 b196_2 b196_3 b196 b196_d1 b196_d2 vss channel_package_1
Xb197 b196 b197_1 b197_2 b197_3 b197 b197_d1 b197_d2 vss channel_package_2
Xb198 b197 b198_1 b198_2 b198_3 b198 b198_d1 b198_d2 vss channel_package_3
Xb199 b198 b199_1 b199_2 b199_3 b199 b199_d1 b199_d2 vss channel_package_1
Xb200 b199 b200_1 b200_2 b200_3 b_out b200_d1 b200_d2 vss channel_package_2

.ends channel

* Dielectric. Six series RC branches of equal capacitance, with corners at 20 MHz,
* 70 MHz, 330 MHz, 1.8 GHz, 11 GHz and 75 GHz, hold the loss tangent at 0.062 within
* 4 % from 0.1 to 16 GHz, where a single pole would peak it at its corner. The line
* capacitance falls by about 9 % a decade (42 fF a section at 0.1 GHz, 36.2 fF at 4 GHz,
* 34 fF at 16 GHz), as it must in a dielectric with this much loss, so the line is
* 50 ohm only near 4 GHz. The corners crowd towards low frequency to let the loss fall
* with the capacitance.
* The branches are spread over three sections, two in each at three times the
* capacitance, because all six in every section doubled the CPU time of a transient.
* A period of three sections is 5.4 ps long, far below a wavelength at 16 GHz. The
* ground capacitor differs by section, so that every section has its 36.2 fF at 4 GHz.

* 0.3 mm of package trace, 1.80 ps at 4 GHz, with the 20 MHz and 1.8 GHz branches
.subckt channel_package_1 in n1 n2 n3 out nd1 nd2 vss
Rdc in n1 21.3m            $ 0.071 ohm/mm
Lext n1 n2 75.2p           $ 50 ohm and 6.0 ps/mm at 4 GHz with the capacitors
* skin effect, 1.34 ohm/mm at 4 GHz, within 13 % of sqrt(f) from 0.5 to 16 GHz
Rskin1 n2 n3 236m
Lskin1 n2 n3 104p          $ corner 0.36 GHz
Rskin2 n3 out 835m
Lskin2 n3 out 16.6p        $ corner 8.0 GHz
* dielectric, loss tangent 0.062 over three sections
Cground out vss 34.8f      $ 36.2 fF at 4 GHz with the branches
Cdiel1 out nd1 7.87f       $ 2.62 fF a branch and section
Rdiel1 nd1 vss channel_dielectric_below scale=1.01meg  $ corner 20 MHz
Cdiel2 out nd2 7.87f
Rdiel2 nd2 vss channel_dielectric_below scale=11.2k    $ 1.8 GHz
.ends channel_package_1

* package, 70 MHz and 11 GHz branches
.subckt channel_package_2 in n1 n2 n3 out nd1 nd2 vss
Rdc in n1 21.3m
Lext n1 n2 75.2p
Rskin1 n2 n3 236m
Lskin1 n2 n3 104p
Rskin2 n3 out 835m
Lskin2 n3 out 16.6p
Cground out vss 29.2f
Cdiel1 out nd1 7.87f
Rdiel1 nd1 vss channel_dielectric_below scale=289k
Cdiel2 out nd2 7.87f
Rdiel2 nd2 vss channel_dielectric_above scale=1.84k
.ends channel_package_2

* package, 330 MHz and 75 GHz branches
.subckt channel_package_3 in n1 n2 n3 out nd1 nd2 vss
Rdc in n1 21.3m
Lext n1 n2 75.2p
Rskin1 n2 n3 236m
Lskin1 n2 n3 104p
Rskin2 n3 out 835m
Lskin2 n3 out 16.6p
Cground out vss 28.3f
Cdiel1 out nd1 7.87f
Rdiel1 nd1 vss channel_dielectric_below scale=61.3k
Cdiel2 out nd2 7.87f
Rdiel2 nd2 vss channel_dielectric_above scale=270
.ends channel_package_3

* 0.3125 mm of board trace, both lines, 1.87 ps at 4 GHz, 20 MHz and 1.8 GHz branches
.subckt channel_board_1 a_in a1 a2 a3 a_out ad1 ad2 b_in b1 b2 b3 b_out bd1 bd2 vss
Rdca a_in a1 5.94m         $ 0.019 ohm/mm
Lexta a1 a2 85.7p          $ 50 ohm and 6.0 ps/mm at 4 GHz with the capacitors
* skin effect, 0.72 ohm/mm at 4 GHz, corners as in the package
Rskin1a a2 a3 132m
Lskin1a a2 a3 58.1p
Rskin2a a3 a_out 468m
Lskin2a a3 a_out 9.29p
* dielectric with the package's corners, loss tangent 0.064 over three sections
Cgrounda a_out vss 35.0f   $ 37.5 fF at 4 GHz with the branches and Cmutual
Cdiel1a a_out ad1 8.18f    $ 2.73 fF a branch and section
Rdiel1a ad1 vss channel_dielectric_below scale=973k
Cdiel2a a_out ad2 8.18f
Rdiel2a ad2 vss channel_dielectric_below scale=10.8k

Rdcb b_in b1 5.94m
Lextb b1 b2 85.7p
Rskin1b b2 b3 132m
Lskin1b b2 b3 58.1p
Rskin2b b3 b_out 468m
Lskin2b b3 b_out 9.29p
Cgroundb b_out vss 35.0f
Cdiel1b b_out bd1 8.18f
Rdiel1b bd1 vss channel_dielectric_below scale=973k
Cdiel2b b_out bd2 8.18f
Rdiel2b bd2 vss channel_dielectric_below scale=10.8k

* coupling, Lm/L = 0.05 of the external inductance and Cm/C = 0.03
Kab Lexta Lextb 0.05
Cmutual a_out b_out 1.13f
.ends channel_board_1

* board, 70 MHz and 11 GHz branches
.subckt channel_board_2 a_in a1 a2 a3 a_out ad1 ad2 b_in b1 b2 b3 b_out bd1 bd2 vss
Rdca a_in a1 5.94m
Lexta a1 a2 85.7p
Rskin1a a2 a3 132m
Lskin1a a2 a3 58.1p
Rskin2a a3 a_out 468m
Lskin2a a3 a_out 9.29p
Cgrounda a_out vss 29.2f
Cdiel1a a_out ad1 8.18f
Rdiel1a ad1 vss channel_dielectric_below scale=278k
Cdiel2a a_out ad2 8.18f
Rdiel2a ad2 vss channel_dielectric_above scale=1.77k

Rdcb b_in b1 5.94m
Lextb b1 b2 85.7p
Rskin1b b2 b3 132m
Lskin1b b2 b3 58.1p
Rskin2b b3 b_out 468m
Lskin2b b3 b_out 9.29p
Cgroundb b_out vss 29.2f
Cdiel1b b_out bd1 8.18f
Rdiel1b bd1 vss channel_dielectric_below scale=278k
Cdiel2b b_out bd2 8.18f
Rdiel2b bd2 vss channel_dielectric_above scale=1.77k

Kab Lexta Lextb 0.05
Cmutual a_out b_out 1.13f
.ends channel_board_2

* board, 330 MHz and 75 GHz branches
.subckt channel_board_3 a_in a1 a2 a3 a_out ad1 ad2 b_in b1 b2 b3 b_out bd1 bd2 vss
Rdca a_in a1 5.94m
Lexta a1 a2 85.7p
Rskin1a a2 a3 132m
Lskin1a a2 a3 58.1p
Rskin2a a3 a_out 468m
Lskin2a a3 a_out 9.29p
Cgrounda a_out vss 28.2f
Cdiel1a a_out ad1 8.18f
Rdiel1a ad1 vss channel_dielectric_below scale=59.0k
Cdiel2a a_out ad2 8.18f
Rdiel2a ad2 vss channel_dielectric_above scale=259

Rdcb b_in b1 5.94m
Lextb b1 b2 85.7p
Rskin1b b2 b3 132m
Lskin1b b2 b3 58.1p
Rskin2b b3 b_out 468m
Lskin2b b3 b_out 9.29p
Cgroundb b_out vss 28.2f
Cdiel1b b_out bd1 8.18f
Rdiel1b bd1 vss channel_dielectric_below scale=59.0k
Cdiel2b b_out bd2 8.18f
Rdiel2b bd2 vss channel_dielectric_above scale=259

Kab Lexta Lextb 0.05
Cmutual a_out b_out 1.13f
.ends channel_board_3

* Each dielectric resistor is its model's 1 ohm times scale, so that the channel bench
* can make the dielectric lossless with altermod. It opens the branches with corners
* below 4 GHz and shorts those above, which keeps the capacitance at 4 GHz.
.model channel_dielectric_below R(r=1)
.model channel_dielectric_above R(r=1)
