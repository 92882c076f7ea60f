* PIN TARGETS
* every pin holds its node at the value of the states plot at index $at, through 1 mOhm
alter i.xq_x1p.ih dc = 1000*v(x1p)[$at]
alter i.xq_x1n.ih dc = 1000*v(x1n)[$at]
alter i.xq_x2p.ih dc = 1000*v(x2p)[$at]
alter i.xq_x2n.ih dc = 1000*v(x2n)[$at]
alter i.xq_ysp.ih dc = 1000*v(ysp)[$at]
alter i.xq_ysn.ih dc = 1000*v(ysn)[$at]
alter i.xq_g_inp.ih dc = 1000*v(g_inp)[$at]
alter i.xq_g_inn.ih dc = 1000*v(g_inn)[$at]
alter i.xq_g_x1p.ih dc = 1000*v(g_x1p)[$at]
alter i.xq_g_x1n.ih dc = 1000*v(g_x1n)[$at]
alter i.xq_g_x2p.ih dc = 1000*v(g_x2p)[$at]
alter i.xq_g_x2n.ih dc = 1000*v(g_x2n)[$at]
alter i.xq_inp.ih dc = 1000*v(inp)[$at]
alter i.xq_inn.ih dc = 1000*v(inn)[$at]
alter i.xq_vrefp.ih dc = 1000*v(vrefp)[$at]
alter i.xq_vrefn.ih dc = 1000*v(vrefn)[$at]
alter i.xq_vcm.ih dc = 1000*v(vcm)[$at]
alter i.xq_vcmi.ih dc = 1000*v(vcmi)[$at]
alter i.xq_vbp1.ih dc = 1000*v(vbp1)[$at]
alter i.xq_vbp2.ih dc = 1000*v(vbp2)[$at]
alter i.xq_vbc.ih dc = 1000*v(vbc)[$at]
alter i.xq_p1.ih dc = 1000*v(p1)[$at]
alter i.xq_p1b.ih dc = 1000*v(p1b)[$at]
alter i.xq_p1e.ih dc = 1000*v(p1e)[$at]
alter i.xq_p1eb.ih dc = 1000*v(p1eb)[$at]
alter i.xq_p2.ih dc = 1000*v(p2)[$at]
alter i.xq_p2b.ih dc = 1000*v(p2b)[$at]
alter i.xq_p2d.ih dc = 1000*v(p2d)[$at]
alter i.xq_p2db.ih dc = 1000*v(p2db)[$at]
alter i.xq_strb.ih dc = 1000*v(strb)[$at]
alter i.xq_rst.ih dc = 1000*v(rst)[$at]
alter i.xq_rstb.ih dc = 1000*v(rstb)[$at]
alter i.xq_sump1.ih dc = 1000*v(xint1.sump)[$at]
alter i.xq_sumn1.ih dc = 1000*v(xint1.sumn)[$at]
alter i.xq_topp1.ih dc = 1000*v(xint1.topp)[$at]
alter i.xq_topn1.ih dc = 1000*v(xint1.topn)[$at]
alter i.xq_cmfb1.ih dc = 1000*v(xint1.vcmfb)[$at]
alter i.xq_dp1.ih dc = 1000*v(xint1.ota_dp)[$at]
alter i.xq_dn1.ih dc = 1000*v(xint1.ota_dn)[$at]
alter i.xq_tail1.ih dc = 1000*v(xint1.xota_tail)[$at]
alter i.xq_oap1.ih dc = 1000*v(xint1.xcmfb_oap)[$at]
alter i.xq_oan1.ih dc = 1000*v(xint1.xcmfb_oan)[$at]
alter i.xq_obp1.ih dc = 1000*v(xint1.xcmfb_obp)[$at]
alter i.xq_obn1.ih dc = 1000*v(xint1.xcmfb_obn)[$at]
alter i.xq_bp0.ih dc = 1000*v(xint1.xdac_xu0_botp)[$at]
alter i.xq_bp1.ih dc = 1000*v(xint1.xdac_xu1_botp)[$at]
alter i.xq_bp2.ih dc = 1000*v(xint1.xdac_xu2_botp)[$at]
alter i.xq_bp3.ih dc = 1000*v(xint1.xdac_xu3_botp)[$at]
alter i.xq_bp4.ih dc = 1000*v(xint1.xdac_xu4_botp)[$at]
alter i.xq_bp5.ih dc = 1000*v(xint1.xdac_xu5_botp)[$at]
alter i.xq_bp6.ih dc = 1000*v(xint1.xdac_xu6_botp)[$at]
alter i.xq_bn0.ih dc = 1000*v(xint1.xdac_xu0_botn)[$at]
alter i.xq_bn1.ih dc = 1000*v(xint1.xdac_xu1_botn)[$at]
alter i.xq_bn2.ih dc = 1000*v(xint1.xdac_xu2_botn)[$at]
alter i.xq_bn3.ih dc = 1000*v(xint1.xdac_xu3_botn)[$at]
alter i.xq_bn4.ih dc = 1000*v(xint1.xdac_xu4_botn)[$at]
alter i.xq_bn5.ih dc = 1000*v(xint1.xdac_xu5_botn)[$at]
alter i.xq_bn6.ih dc = 1000*v(xint1.xdac_xu6_botn)[$at]
alter i.xq_sump2.ih dc = 1000*v(xint2.sump)[$at]
alter i.xq_sumn2.ih dc = 1000*v(xint2.sumn)[$at]
alter i.xq_topp2.ih dc = 1000*v(xint2.topp)[$at]
alter i.xq_topn2.ih dc = 1000*v(xint2.topn)[$at]
alter i.xq_botp2.ih dc = 1000*v(xint2.botp)[$at]
alter i.xq_botn2.ih dc = 1000*v(xint2.botn)[$at]
alter i.xq_cmfb2.ih dc = 1000*v(xint2.vcmfb)[$at]
alter i.xq_dp2.ih dc = 1000*v(xint2.xota.dp)[$at]
alter i.xq_dn2.ih dc = 1000*v(xint2.xota.dn)[$at]
alter i.xq_tail2.ih dc = 1000*v(xint2.xota.xcore.tail)[$at]
alter i.xq_oap2.ih dc = 1000*v(xint2.xcmfb.xcore.oap)[$at]
alter i.xq_oan2.ih dc = 1000*v(xint2.xcmfb.xcore.oan)[$at]
alter i.xq_obp2.ih dc = 1000*v(xint2.xcmfb.xcore.obp)[$at]
alter i.xq_obn2.ih dc = 1000*v(xint2.xcmfb.xcore.obn)[$at]
alter i.xq_b1p.ih dc = 1000*v(xsum.b1p)[$at]
alter i.xq_b1n.ih dc = 1000*v(xsum.b1n)[$at]
alter i.xq_b2p.ih dc = 1000*v(xsum.b2p)[$at]
alter i.xq_b2n.ih dc = 1000*v(xsum.b2n)[$at]
