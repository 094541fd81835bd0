.subckt tia in inr outp outn vcc vss
* input pair
XT1 c1 in tail vss npn13G2 Nx=4
XT2 c2 inr tail vss npn13G2 Nx=4
XD1 a1 a1 c1 vss npn13G2 Nx=2
XD2 a2 a2 c2 vss npn13G2 Nx=2
XRC1 vcc a1 vss rppd w=6e-6 l=3.33e-6 m=1 b=0
XRC2 vcc a2 vss rppd w=6e-6 l=3.33e-6 m=1 b=0
XRF1 f1 in vss rppd w=1e-6 l=2.96e-6 m=1 b=0
XRF2 f2 inr vss rppd w=1e-6 l=2.96e-6 m=1 b=0
XCR inr vss cap_cmim w=8.1e-6 l=8.1e-6 m=1
* feedback followers
XT3 k3 a1 f1 vss npn13G2 Nx=2
XT4 k4 a2 f2 vss npn13G2 Nx=2
XR3 vcc k3 vss rppd w=4e-6 l=1.87e-6 m=1 b=0
XR4 vcc k4 vss rppd w=4e-6 l=1.87e-6 m=1 b=0
* output followers
XT5 k5 f1 outn vss npn13G2 Nx=4
XT6 k6 f2 outp vss npn13G2 Nx=4
XD5 j5 j5 k5 vss npn13G2 Nx=2
XD6 j6 j6 k6 vss npn13G2 Nx=2
XR5 vcc j5 vss rppd w=4e-6 l=0.635e-6 m=1 b=0
XR6 vcc j6 vss rppd w=4e-6 l=0.635e-6 m=1 b=0
* sinks
XMT tail nb st vss sg13_hv_nmos w=240u l=0.5u ng=24 m=1
XRT st vss vss rppd w=10e-6 l=0.95e-6 m=1 b=0
XM3 f1 nb s3 vss sg13_hv_nmos w=60u l=0.5u ng=6 m=1
XM4 f2 nb s4 vss sg13_hv_nmos w=60u l=0.5u ng=6 m=1
XRS3 s3 vss vss rppd w=4e-6 l=1.62e-6 m=1 b=0
XRS4 s4 vss vss rppd w=4e-6 l=1.62e-6 m=1 b=0
XM5 outn nb s5 vss sg13_hv_nmos w=80u l=0.5u ng=8 m=1
XM6 outp nb s6 vss sg13_hv_nmos w=80u l=0.5u ng=8 m=1
XRS5 s5 vss vss rppd w=4e-6 l=1.17e-6 m=1 b=0
XRS6 s6 vss vss rppd w=4e-6 l=1.17e-6 m=1 b=0
* PTAT cell
XMP1 pg pg vcc vcc sg13_hv_pmos w=40u l=2u ng=4 m=1
XMP2 hb pg vcc vcc sg13_hv_pmos w=40u l=2u ng=4 m=1
XMP3 nb pg vcc vcc sg13_hv_pmos w=40u l=2u ng=4 m=1
XMP4 h2 pg vcc vcc sg13_hv_pmos w=80u l=2u ng=8 m=1
XMC pg h2 q2c vss sg13_hv_nmos w=40u l=0.5u ng=4 m=1
XQ1 q1c vb vss vss npn13G2 Nx=1
XQ2 q2c vb rpe vss npn13G2 Nx=8
XRP rpe vss vss rppd w=1e-6 l=1.94e-6 m=1 b=0
XDH hb hb q1c vss npn13G2 Nx=1
XQH h2 hb vb vss npn13G2 Nx=1
XRH vb vss vss rppd w=0.5e-6 l=400e-6 m=1 b=0
XDS1 h2 h2 h1 vss npn13G2 Nx=1
XDS2 h1 h1 vss vss npn13G2 Nx=1
XMN nb nb rs vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XRR rs vss vss rppd w=1e-6 l=6.595e-6 m=1 b=0
* start-up
XMPU su vss vcc vcc sg13_hv_pmos w=0.5u l=8u ng=1 m=1
XMND su nb vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XMSU pg su vss vss sg13_hv_nmos w=0.5u l=2u ng=1 m=1
XCSU vss su cap_cmim w=18e-6 l=18e-6 m=1
.ends
