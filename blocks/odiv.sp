.subckt odiv vddo vss ckp ckn mode en o stopped

* bias
XRb1 vddo vbi vss rppd w=0.5u l=40u b=0 ; about 20 uA
XMb1 vbi vbi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clock switch bias
XCb1 vbi vss cap_cmim w=10u l=10u
XRb2 vddo vbc vss rppd w=0.5u l=40u b=0
XMb2 vbc vbc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; lower bias, keeps the off side of each converter off
XCb2 vbc vss cap_cmim w=10u l=10u

* clock coupling
XCk1 ckp kp cap_cmim w=7u l=7u
XCk2 ckn kn cap_cmim w=7u l=7u
XRk1 kp vbi vss rppd w=0.5u l=20u b=0
XRk2 kn vbi vss rppd w=0.5u l=20u b=0

* divide by 2, master tracks while ckp is high
XRm1 vddo m vss rppd w=0.5u l=5.25u b=0 ; 5 % long, so the divider leaves its balanced state at power-up
XRm2 vddo mb vss rppd w=0.5u l=5u b=0
XMm1 mb sb mt vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMm2 m s mt vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMm3 mb m mh vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMm4 m mb mh vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMm5 mt kp vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMm6 mh kn vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

XRs1 vddo s vss rppd w=0.5u l=4u b=0
XRs2 vddo sb vss rppd w=0.5u l=4u b=0
XMs1 sb m st vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMs2 s mb st vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMs3 sb s sh vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMs4 s sb sh vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMs5 st kn vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMs6 sh kp vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* buffer, so the slave sees only one pair
XRb3 vddo nb vss rppd w=0.5u l=40u b=0
XMb3 nb nb vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRe1 vddo eb vss rppd w=0.5u l=4.5u b=0
XRe2 vddo ea vss rppd w=0.5u l=4.5u b=0
XMe1 eb s et vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMe2 ea sb et vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMe3 et nb vss vss sg13_lv_nmos w=28u l=0.26u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u ; about 0.35 mA at tt

* buffered divide-by-2 output moved down to vbc
XCa1 ea sa cap_cmim w=10u l=10u
XCa2 eb sab cap_cmim w=10u l=10u
XRa1 sa vbc vss rppd w=0.5u l=10u b=0
XRa2 sab vbc vss rppd w=0.5u l=10u b=0

* divide by 4, slave tracks while ea is high
XRp1 vddo p vss rppd w=0.5u l=7.9u b=0
XRp2 vddo pb vss rppd w=0.5u l=7.5u b=0
XMp1 pb qb pt vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMp2 p q pt vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMp3 pb p ph vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMp4 p pb ph vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMp5 pt eb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMp6 ph ea vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XRq1 vddo q vss rppd w=0.5u l=7.5u b=0
XRq2 vddo qb vss rppd w=0.5u l=7.5u b=0
XMq1 qb p qt vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMq2 q pb qt vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMq3 qb q qh vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMq4 q qb qh vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMq5 qt ea vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMq6 qh eb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XCq1 q qa cap_cmim w=7u l=7u
XCq2 qb qab cap_cmim w=7u l=7u
XRq3 qa vbc vss rppd w=0.5u l=10u b=0
XRq4 qab vbc vss rppd w=0.5u l=10u b=0

* to near full swing, coupled pair with resistor loads (cap follows s)
XRc1 vddo can vss rppd w=0.5u l=4.5u b=0
XRc2 vddo cap vss rppd w=0.5u l=4.5u b=0
XMca1 can sa vss vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMca2 cap sab vss vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMca3 can cap vddo vddo sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weak cross-coupled pull-ups speed the rising side
XMca4 cap can vddo vddo sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRc3 vddo cbn vss rppd w=0.5u l=4.5u b=0
XRc4 vddo cbp vss rppd w=0.5u l=4.5u b=0
XMcb1 cbn qa vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMcb2 cbp qab vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMcb3 cbn cbp vddo vddo sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMcb4 cbp cbn vddo vddo sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* merge the complementary sides
XMian hn cap vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMiap hn cap vddo vddo sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMibn hp can vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMibp hp can vddo vddo sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMxan hn hp vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMxap hn hp vddo vddo sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMxbn hp hn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMxbp hp hn vddo vddo sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMicn gn cbp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMicp gn cbp vddo vddo sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMidn gp cbn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMidp gp cbn vddo vddo sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMxcn gn gp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMxcp gn gp vddo vddo sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMxdn gp gn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMxdp gp gn vddo vddo sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMjcn bp gn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMjcp bp gn vddo vddo sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMjdn bn gp vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMjdp bn gp vddo vddo sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* each select is retimed on the falling edge of its own divider output

XMien ei en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMiep ei en vddo vddo sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMimn mi mode vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMimp mi mode vddo vddo sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMrana ra mode vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMranb ra ei vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMranc ra selb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrapc rax selb vddo vddo sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMrapb ray ei rax vddo sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMrapa ra mode ray vddo sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMrbna rb mi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrbnb rb ei vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrbnc rb sela vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrbpc rbx sela vddo vddo sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMrbpb rby ei rbx vddo sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMrbpa rb mi rby vddo sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMkan ka hp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMkap ka hp vddo vddo sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMkbn kb hn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMkbp kb hn vddo vddo sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMf1an f11 kb ra vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf1ap f11 ka ra vddo sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMf1i1n f12 f11 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf1i1p f12 f11 vddo vddo sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMf1f1n f13 f12 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf1f1p f13 f12 vddo vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf1bn f11 ka f13 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf1bp f11 kb f13 vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf1cn qa1b ka f12 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf1cp qa1b kb f12 vddo sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMf1on qa1 qa1b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf1op qa1 qa1b vddo vddo sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMf1f2n f15 qa1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf1f2p f15 qa1 vddo vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf1dn qa1b kb f15 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf1dp qa1b ka f15 vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf2an f21 kb qa1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf2ap f21 ka qa1 vddo sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMf2i1n f22 f21 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf2i1p f22 f21 vddo vddo sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMf2f1n f23 f22 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf2f1p f23 f22 vddo vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf2bn f21 ka f23 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf2bp f21 kb f23 vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf2cn qa2 ka f22 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf2cp qa2 kb f22 vddo sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMf2on sela qa2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMf2op sela qa2 vddo vddo sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMf2f2n f25 sela vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf2f2p f25 sela vddo vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf2dn qa2 kb f25 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf2dp qa2 ka f25 vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMnan qa1n qa1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnap qa1n qa1 vddo vddo sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMf5an f51 kb qa1n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf5ap f51 ka qa1n vddo sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMf5i1n f52 f51 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf5i1p f52 f51 vddo vddo sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMf5f1n f53 f52 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf5f1p f53 f52 vddo vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf5bn f51 ka f53 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf5bp f51 kb f53 vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf5cn qa3 ka f52 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf5cp qa3 kb f52 vddo sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMf5on selab qa3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMf5op selab qa3 vddo vddo sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMf5f2n f55 selab vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf5f2p f55 selab vddo vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf5dn qa3 kb f55 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf5dp qa3 ka f55 vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf3an f31 bp rb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf3ap f31 bn rb vddo sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMf3i1n f32 f31 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf3i1p f32 f31 vddo vddo sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMf3f1n f33 f32 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf3f1p f33 f32 vddo vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf3bn f31 bn f33 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf3bp f31 bp f33 vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf3cn qb1b bn f32 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf3cp qb1b bp f32 vddo sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMf3on qb1 qb1b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf3op qb1 qb1b vddo vddo sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMf3f2n f35 qb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf3f2p f35 qb1 vddo vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf3dn qb1b bp f35 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf3dp qb1b bn f35 vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf4an f41 bp qb1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf4ap f41 bn qb1 vddo sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMf4i1n f42 f41 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf4i1p f42 f41 vddo vddo sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMf4f1n f43 f42 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf4f1p f43 f42 vddo vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf4bn f41 bn f43 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf4bp f41 bp f43 vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf4cn qb2 bn f42 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf4cp qb2 bp f42 vddo sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMf4on selb qb2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMf4op selb qb2 vddo vddo sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMf4f2n f45 selb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf4f2p f45 selb vddo vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf4dn qb2 bp f45 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf4dp qb2 bn f45 vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMnbn qb1n qb1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnbp qb1n qb1 vddo vddo sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMf6an f61 bp qb1n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf6ap f61 bn qb1n vddo sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMf6i1n f62 f61 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf6i1p f62 f61 vddo vddo sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMf6f1n f63 f62 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf6f1p f63 f62 vddo vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf6bn f61 bn f63 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf6bp f61 bp f63 vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf6cn qb3 bn f62 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf6cp qb3 bp f62 vddo sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMf6on selbb qb3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMf6op selbb qb3 vddo vddo sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMf6f2n f65 selbb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf6f2p f65 selbb vddo vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMf6dn qb3 bp f65 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf6dp qb3 bn f65 vddo sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u

* stopped once both selects are off, cleared as soon as en rises
XMstna stopped sela vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMstnb stopped selb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMstnc stopped en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMstpc stx en vddo vddo sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMstpb sty selb stx vddo sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMstpa stopped sela sty vddo sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u

* select, true and complement sides
XMua1 of hp ua vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMua2 ua sela vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMub1 of bp ub vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMub2 ub selb vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMua3 of hp uc vddo sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMua4 of sela uc vddo sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMub3 uc bp vddo vddo sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMub4 uc selb vddo vddo sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMva1 o hn vc vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMva2 o selab vc vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvb1 vc bn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvb2 vc selbb vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMva3 o hn va vddo sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMva4 va selab vddo vddo sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMvb3 o bn vb vddo sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMvb4 vb selbb vddo vddo sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMxon of o vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMxop of o vddo vddo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMxpn o of vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMxpp o of vddo vddo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdmn dum of vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; matches the obuf load on o
XMdmp dum of vddo vddo sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

Cw1 ckp vss 3f ; wire 30 um
Cw2 ckn vss 3f ; wire 30 um
Cw3 kp vss 1.5f ; wire 15 um
Cw4 kn vss 1.5f ; wire 15 um
Cw5 m vss 1.5f ; wire 15 um
Cw6 mb vss 1.5f ; wire 15 um
Cw7 s vss 2f ; wire 20 um
Cw8 sb vss 2f ; wire 20 um
Cw9 ea vss 1.5f ; wire 15 um
Cw10 eb vss 1.5f ; wire 15 um
Cw11 sa vss 1.5f ; wire 15 um
Cw12 sab vss 1.5f ; wire 15 um
Cw13 cap vss 1f ; wire 10 um
Cw14 can vss 1f ; wire 10 um
Cw15 hp vss 1f ; wire 10 um
Cw16 hn vss 1f ; wire 10 um
Cw17 p vss 1f ; wire 10 um
Cw18 pb vss 1f ; wire 10 um
Cw19 q vss 1f ; wire 10 um
Cw20 qb vss 1f ; wire 10 um
Cw21 cbp vss 1f ; wire 10 um
Cw22 cbn vss 1f ; wire 10 um
Cw23 gp vss 1f ; wire 10 um
Cw24 gn vss 1f ; wire 10 um
Cw25 bp vss 2f ; wire 20 um
Cw26 bn vss 2f ; wire 20 um
Cw27 sela vss 1f ; wire 10 um
Cw28 selb vss 1f ; wire 10 um
Cw29 selab vss 1f ; wire 10 um
Cw30 selbb vss 1f ; wire 10 um
Cw31 of vss 1f ; wire 10 um
Cw32 o vss 2f ; wire 20 um
Cw33 dum vss 1f ; wire 10 um
Cw34 stopped vss 3f ; wire 30 um
.ends
