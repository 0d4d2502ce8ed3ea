* OTA with one device more than the drawing places

.subckt segrid_ota vdd vss inp inn outp outn cmfb vbp vbpc vbn foldp foldn gatep gaten
xtail   tail   vbp   vdd    vdd   sg13_hv_pmos w=138.6u  l=3.0u ng=12
xinp    foldn  inp   tail   tail  sg13_hv_pmos w=72u     l=1.0u ng=8
xinn    foldp  inn   tail   tail  sg13_hv_pmos w=72u     l=1.0u ng=8
xsinkp  foldp  vbn   vss    vss   sg13_hv_nmos w=43.125u l=5.0u ng=15
xsinkn  foldn  vbn   vss    vss   sg13_hv_nmos w=43.125u l=5.0u ng=15
xcmfbp  foldp  cmfb  vss    vss   sg13_hv_nmos w=5.75u   l=2.0u ng=1
xcmfbn  foldn  cmfb  vss    vss   sg13_hv_nmos w=5.75u   l=2.0u ng=1
xncasp  outp   gatep foldp  vss   sg13_hv_nmos w=36u     l=1.0u ng=6
xncasn  outn   gaten foldn  vss   sg13_hv_nmos w=36u     l=1.0u ng=6
xpcasp  outp   vbpc  srcp   vdd   sg13_hv_pmos w=80u     l=1.6u ng=8
xpcasn  outn   vbpc  srcn   vdd   sg13_hv_pmos w=80u     l=1.6u ng=8
xsrcp   srcp   vbp   vdd    vdd   sg13_hv_pmos w=46.2u   l=3.0u ng=4
xsrcn   srcn   vbp   vdd    vdd   sg13_hv_pmos w=46.2u   l=3.0u ng=4
xspare  outp   vbn    vss    vss   sg13_hv_nmos w=2.875u  l=5.0u ng=1
.ends segrid_ota
