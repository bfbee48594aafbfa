// icdr_block: one island of each switch kind on virtual rails, each with
// the cells of the library's test island, and their drivers on the true
// rails. Supplies, taps and fill are added by the flow.
module icdr_block (
    input  A,
    input  B,
    input  C,
    input  D,
    input  LLCR_SLEEPB,
    input  LLCR_DROWSY,
    inout  LLCR_VG,
    output LLCR_CO,
    output LLCR_Y0,
    output LLCR_Y1,
    output LLCR_Y2,
    output LLCR_Y3,
    output LLCR_Q,
    input  CR_DROWSY,
    inout  CR_VG,
    output CR_CO,
    output CR_Y0,
    output CR_Y1,
    output CR_Y2,
    output CR_Y3,
    output CR_Q,
    inout  FOOT_VG,
    output FOOT_CO,
    output FOOT_Y0,
    output FOOT_Y1,
    output FOOT_Y2,
    output FOOT_Y3,
    output FOOT_Q
);
    // LLCR island, with the cells of icdr_isl_llcr
    wire llcr_n1, llcr_n2, llcr_n3, llcr_n4, llcr_n5, llcr_n6, llcr_n7, llcr_n8,
        llcr_n9, llcr_n10, llcr_n11, llcr_n12, llcr_n13, llcr_n14, llcr_n15;
    wire llcr_ci, llcr_en, llcr_ga, llcr_gb, llcr_qb;
    icdr_nand2_1 drv_llcr_ci (.A(A), .B(B), .Y(llcr_ci));
    icdr_inv_1 drv_llcr_en (.A(C), .Y(llcr_en));
    icdr_nand2_1 drv_llcr_ga (.A(C), .B(D), .Y(llcr_ga));
    icdr_inv_1 drv_llcr_gb (.A(D), .Y(llcr_gb));
    icdr_llcr_sw_4 llcr_sw (.DROWSY(LLCR_DROWSY), .SLEEPB(LLCR_SLEEPB), .VG(LLCR_VG));
    icdr_nand2_1 llcr_c0 (.A(llcr_ci), .B(llcr_en), .Y(llcr_n1));
    icdr_nand2_1 llcr_c1 (.A(llcr_n1), .B(llcr_en), .Y(llcr_n2));
    icdr_nand2_1 llcr_c2 (.A(llcr_n2), .B(llcr_en), .Y(llcr_n3));
    icdr_nand2_1 llcr_c3 (.A(llcr_n3), .B(llcr_en), .Y(llcr_n4));
    icdr_nand2_1 llcr_c4 (.A(llcr_n4), .B(llcr_en), .Y(llcr_n5));
    icdr_nand2_1 llcr_c5 (.A(llcr_n5), .B(llcr_en), .Y(llcr_n6));
    icdr_nand2_1 llcr_c6 (.A(llcr_n6), .B(llcr_en), .Y(llcr_n7));
    icdr_nand2_1 llcr_c7 (.A(llcr_n7), .B(llcr_en), .Y(llcr_n8));
    icdr_nand2_1 llcr_c8 (.A(llcr_n8), .B(llcr_en), .Y(llcr_n9));
    icdr_nand2_1 llcr_c9 (.A(llcr_n9), .B(llcr_en), .Y(llcr_n10));
    icdr_nand2_1 llcr_c10 (.A(llcr_n10), .B(llcr_en), .Y(llcr_n11));
    icdr_nand2_1 llcr_c11 (.A(llcr_n11), .B(llcr_en), .Y(llcr_n12));
    icdr_nand2_1 llcr_c12 (.A(llcr_n12), .B(llcr_en), .Y(llcr_n13));
    icdr_nand2_1 llcr_c13 (.A(llcr_n13), .B(llcr_en), .Y(llcr_n14));
    icdr_nand2_1 llcr_c14 (.A(llcr_n14), .B(llcr_en), .Y(llcr_n15));
    icdr_nand2_1 llcr_c15 (.A(llcr_n15), .B(llcr_en), .Y(LLCR_CO));
    icdr_nand2_1 llcr_g0 (.A(llcr_ga), .B(llcr_gb), .Y(LLCR_Y0));
    icdr_nand2_1 llcr_g1 (.A(llcr_ga), .B(llcr_gb), .Y(LLCR_Y1));
    icdr_nand2_1 llcr_g2 (.A(llcr_ga), .B(llcr_gb), .Y(LLCR_Y2));
    icdr_nand2_1 llcr_g3 (.A(llcr_ga), .B(llcr_gb), .Y(LLCR_Y3));
    icdr_inv_1 llcr_l0 (.A(LLCR_Q), .Y(llcr_qb));
    icdr_inv_1 llcr_l1 (.A(llcr_qb), .Y(LLCR_Q));

    // CR island, with the cells of icdr_isl_cr
    wire cr_n1, cr_n2, cr_n3, cr_n4, cr_n5, cr_n6, cr_n7, cr_n8,
        cr_n9, cr_n10, cr_n11, cr_n12, cr_n13, cr_n14, cr_n15;
    wire cr_ci, cr_en, cr_ga, cr_gb, cr_qb;
    icdr_nand2_1 drv_cr_ci (.A(A), .B(B), .Y(cr_ci));
    icdr_inv_1 drv_cr_en (.A(C), .Y(cr_en));
    icdr_nand2_1 drv_cr_ga (.A(C), .B(D), .Y(cr_ga));
    icdr_inv_1 drv_cr_gb (.A(D), .Y(cr_gb));
    icdr_cr_sw_4 cr_sw (.DROWSY(CR_DROWSY), .VG(CR_VG));
    icdr_nand2_1 cr_c0 (.A(cr_ci), .B(cr_en), .Y(cr_n1));
    icdr_nand2_1 cr_c1 (.A(cr_n1), .B(cr_en), .Y(cr_n2));
    icdr_nand2_1 cr_c2 (.A(cr_n2), .B(cr_en), .Y(cr_n3));
    icdr_nand2_1 cr_c3 (.A(cr_n3), .B(cr_en), .Y(cr_n4));
    icdr_nand2_1 cr_c4 (.A(cr_n4), .B(cr_en), .Y(cr_n5));
    icdr_nand2_1 cr_c5 (.A(cr_n5), .B(cr_en), .Y(cr_n6));
    icdr_nand2_1 cr_c6 (.A(cr_n6), .B(cr_en), .Y(cr_n7));
    icdr_nand2_1 cr_c7 (.A(cr_n7), .B(cr_en), .Y(cr_n8));
    icdr_nand2_1 cr_c8 (.A(cr_n8), .B(cr_en), .Y(cr_n9));
    icdr_nand2_1 cr_c9 (.A(cr_n9), .B(cr_en), .Y(cr_n10));
    icdr_nand2_1 cr_c10 (.A(cr_n10), .B(cr_en), .Y(cr_n11));
    icdr_nand2_1 cr_c11 (.A(cr_n11), .B(cr_en), .Y(cr_n12));
    icdr_nand2_1 cr_c12 (.A(cr_n12), .B(cr_en), .Y(cr_n13));
    icdr_nand2_1 cr_c13 (.A(cr_n13), .B(cr_en), .Y(cr_n14));
    icdr_nand2_1 cr_c14 (.A(cr_n14), .B(cr_en), .Y(cr_n15));
    icdr_nand2_1 cr_c15 (.A(cr_n15), .B(cr_en), .Y(CR_CO));
    icdr_nand2_1 cr_g0 (.A(cr_ga), .B(cr_gb), .Y(CR_Y0));
    icdr_nand2_1 cr_g1 (.A(cr_ga), .B(cr_gb), .Y(CR_Y1));
    icdr_nand2_1 cr_g2 (.A(cr_ga), .B(cr_gb), .Y(CR_Y2));
    icdr_nand2_1 cr_g3 (.A(cr_ga), .B(cr_gb), .Y(CR_Y3));
    icdr_inv_1 cr_l0 (.A(CR_Q), .Y(cr_qb));
    icdr_inv_1 cr_l1 (.A(cr_qb), .Y(CR_Q));

    // Footer-only island, with the cells of icdr_isl_foot
    wire foot_n1, foot_n2, foot_n3, foot_n4, foot_n5, foot_n6, foot_n7, foot_n8,
        foot_n9, foot_n10, foot_n11, foot_n12, foot_n13, foot_n14, foot_n15;
    wire foot_ci, foot_en, foot_ga, foot_gb, foot_qb;
    icdr_nand2_1 drv_foot_ci (.A(A), .B(B), .Y(foot_ci));
    icdr_inv_1 drv_foot_en (.A(C), .Y(foot_en));
    icdr_nand2_1 drv_foot_ga (.A(C), .B(D), .Y(foot_ga));
    icdr_inv_1 drv_foot_gb (.A(D), .Y(foot_gb));
    icdr_foot_sw_4 foot_sw (.VG(FOOT_VG));
    icdr_nand2_1 foot_c0 (.A(foot_ci), .B(foot_en), .Y(foot_n1));
    icdr_nand2_1 foot_c1 (.A(foot_n1), .B(foot_en), .Y(foot_n2));
    icdr_nand2_1 foot_c2 (.A(foot_n2), .B(foot_en), .Y(foot_n3));
    icdr_nand2_1 foot_c3 (.A(foot_n3), .B(foot_en), .Y(foot_n4));
    icdr_nand2_1 foot_c4 (.A(foot_n4), .B(foot_en), .Y(foot_n5));
    icdr_nand2_1 foot_c5 (.A(foot_n5), .B(foot_en), .Y(foot_n6));
    icdr_nand2_1 foot_c6 (.A(foot_n6), .B(foot_en), .Y(foot_n7));
    icdr_nand2_1 foot_c7 (.A(foot_n7), .B(foot_en), .Y(foot_n8));
    icdr_nand2_1 foot_c8 (.A(foot_n8), .B(foot_en), .Y(foot_n9));
    icdr_nand2_1 foot_c9 (.A(foot_n9), .B(foot_en), .Y(foot_n10));
    icdr_nand2_1 foot_c10 (.A(foot_n10), .B(foot_en), .Y(foot_n11));
    icdr_nand2_1 foot_c11 (.A(foot_n11), .B(foot_en), .Y(foot_n12));
    icdr_nand2_1 foot_c12 (.A(foot_n12), .B(foot_en), .Y(foot_n13));
    icdr_nand2_1 foot_c13 (.A(foot_n13), .B(foot_en), .Y(foot_n14));
    icdr_nand2_1 foot_c14 (.A(foot_n14), .B(foot_en), .Y(foot_n15));
    icdr_nand2_1 foot_c15 (.A(foot_n15), .B(foot_en), .Y(FOOT_CO));
    icdr_nand2_1 foot_g0 (.A(foot_ga), .B(foot_gb), .Y(FOOT_Y0));
    icdr_nand2_1 foot_g1 (.A(foot_ga), .B(foot_gb), .Y(FOOT_Y1));
    icdr_nand2_1 foot_g2 (.A(foot_ga), .B(foot_gb), .Y(FOOT_Y2));
    icdr_nand2_1 foot_g3 (.A(foot_ga), .B(foot_gb), .Y(FOOT_Y3));
    icdr_inv_1 foot_l0 (.A(FOOT_Q), .Y(foot_qb));
    icdr_inv_1 foot_l1 (.A(foot_qb), .Y(FOOT_Q));
endmodule
