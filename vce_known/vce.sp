* vce: collector-emitter voltage of every npn13G2 in tia
.include "/work/main/vce_known/header.spice"
.include "/work/main/tests/cases/vce_known.spice"

Xdut in inr outp outn vcc 0 tia
Vcc vcc 0 pwl(0 0 10000000p {vdd})
Cpd in 0 100f
Cloadp outp 0 100f
Cloadn outn 0 100f
Iin 0 in pwl(
+ 0 0
+ 10000000p 0
+ 14013200p 0
+ )
Vgrid grid 0 pwl(
+ 14000000p 0
+ 14000005p 1
+ 14000010p 0
+ 14000015p 1
+ 14000020p 0
+ 14000025p 1
+ 14000030p 0
+ 14000035p 1
+ 14000040p 0
+ 14000045p 1
+ 14000050p 0
+ 14000055p 1
+ 14000060p 0
+ 14000065p 1
+ 14000070p 0
+ 14000075p 1
+ 14000080p 0
+ 14000085p 1
+ 14000090p 0
+ 14000095p 1
+ 14000100p 0
+ 14000105p 1
+ 14000110p 0
+ 14000115p 1
+ 14000120p 0
+ 14000125p 1
+ 14000130p 0
+ 14000135p 1
+ 14000140p 0
+ 14000145p 1
+ 14000150p 0
+ 14000155p 1
+ 14000160p 0
+ 14000165p 1
+ 14000170p 0
+ 14000175p 1
+ 14000180p 0
+ 14000185p 1
+ 14000190p 0
+ 14000195p 1
+ 14000200p 0
+ 14000205p 1
+ 14000210p 0
+ 14000215p 1
+ 14000220p 0
+ 14000225p 1
+ 14000230p 0
+ 14000235p 1
+ 14000240p 0
+ 14000245p 1
+ 14000250p 0
+ 14000255p 1
+ 14000260p 0
+ 14000265p 1
+ 14000270p 0
+ 14000275p 1
+ 14000280p 0
+ 14000285p 1
+ 14000290p 0
+ 14000295p 1
+ 14000300p 0
+ 14000305p 1
+ 14000310p 0
+ 14000315p 1
+ 14000320p 0
+ 14000325p 1
+ 14000330p 0
+ 14000335p 1
+ 14000340p 0
+ 14000345p 1
+ 14000350p 0
+ 14000355p 1
+ 14000360p 0
+ 14000365p 1
+ 14000370p 0
+ 14000375p 1
+ 14000380p 0
+ 14000385p 1
+ 14000390p 0
+ 14000395p 1
+ 14000400p 0
+ 14000405p 1
+ 14000410p 0
+ 14000415p 1
+ 14000420p 0
+ 14000425p 1
+ 14000430p 0
+ 14000435p 1
+ 14000440p 0
+ 14000445p 1
+ 14000450p 0
+ 14000455p 1
+ 14000460p 0
+ 14000465p 1
+ 14000470p 0
+ 14000475p 1
+ 14000480p 0
+ 14000485p 1
+ 14000490p 0
+ 14000495p 1
+ 14000500p 0
+ 14000505p 1
+ 14000510p 0
+ 14000515p 1
+ 14000520p 0
+ 14000525p 1
+ 14000530p 0
+ 14000535p 1
+ 14000540p 0
+ 14000545p 1
+ 14000550p 0
+ 14000555p 1
+ 14000560p 0
+ 14000565p 1
+ 14000570p 0
+ 14000575p 1
+ 14000580p 0
+ 14000585p 1
+ 14000590p 0
+ 14000595p 1
+ 14000600p 0
+ 14000605p 1
+ 14000610p 0
+ 14000615p 1
+ 14000620p 0
+ 14000625p 1
+ 14000630p 0
+ 14000635p 1
+ 14000640p 0
+ 14000645p 1
+ 14000650p 0
+ 14000655p 1
+ 14000660p 0
+ 14000665p 1
+ 14000670p 0
+ 14000675p 1
+ 14000680p 0
+ 14000685p 1
+ 14000690p 0
+ 14000695p 1
+ 14000700p 0
+ 14000705p 1
+ 14000710p 0
+ 14000715p 1
+ 14000720p 0
+ 14000725p 1
+ 14000730p 0
+ 14000735p 1
+ 14000740p 0
+ 14000745p 1
+ 14000750p 0
+ 14000755p 1
+ 14000760p 0
+ 14000765p 1
+ 14000770p 0
+ 14000775p 1
+ 14000780p 0
+ 14000785p 1
+ 14000790p 0
+ 14000795p 1
+ 14000800p 0
+ 14000805p 1
+ 14000810p 0
+ 14000815p 1
+ 14000820p 0
+ 14000825p 1
+ 14000830p 0
+ 14000835p 1
+ 14000840p 0
+ 14000845p 1
+ 14000850p 0
+ 14000855p 1
+ 14000860p 0
+ 14000865p 1
+ 14000870p 0
+ 14000875p 1
+ 14000880p 0
+ 14000885p 1
+ 14000890p 0
+ 14000895p 1
+ 14000900p 0
+ 14000905p 1
+ 14000910p 0
+ 14000915p 1
+ 14000920p 0
+ 14000925p 1
+ 14000930p 0
+ 14000935p 1
+ 14000940p 0
+ 14000945p 1
+ 14000950p 0
+ 14000955p 1
+ 14000960p 0
+ 14000965p 1
+ 14000970p 0
+ 14000975p 1
+ 14000980p 0
+ 14000985p 1
+ 14000990p 0
+ 14000995p 1
+ 14001000p 0
+ 14001005p 1
+ 14001010p 0
+ 14001015p 1
+ 14001020p 0
+ 14001025p 1
+ 14001030p 0
+ 14001035p 1
+ 14001040p 0
+ 14001045p 1
+ 14001050p 0
+ 14001055p 1
+ 14001060p 0
+ 14001065p 1
+ 14001070p 0
+ 14001075p 1
+ 14001080p 0
+ 14001085p 1
+ 14001090p 0
+ 14001095p 1
+ 14001100p 0
+ 14001105p 1
+ 14001110p 0
+ 14001115p 1
+ 14001120p 0
+ 14001125p 1
+ 14001130p 0
+ 14001135p 1
+ 14001140p 0
+ 14001145p 1
+ 14001150p 0
+ 14001155p 1
+ 14001160p 0
+ 14001165p 1
+ 14001170p 0
+ 14001175p 1
+ 14001180p 0
+ 14001185p 1
+ 14001190p 0
+ 14001195p 1
+ 14001200p 0
+ 14001205p 1
+ 14001210p 0
+ 14001215p 1
+ 14001220p 0
+ 14001225p 1
+ 14001230p 0
+ 14001235p 1
+ 14001240p 0
+ 14001245p 1
+ 14001250p 0
+ 14001255p 1
+ 14001260p 0
+ 14001265p 1
+ 14001270p 0
+ 14001275p 1
+ 14001280p 0
+ 14001285p 1
+ 14001290p 0
+ 14001295p 1
+ 14001300p 0
+ 14001305p 1
+ 14001310p 0
+ 14001315p 1
+ 14001320p 0
+ 14001325p 1
+ 14001330p 0
+ 14001335p 1
+ 14001340p 0
+ 14001345p 1
+ 14001350p 0
+ 14001355p 1
+ 14001360p 0
+ 14001365p 1
+ 14001370p 0
+ 14001375p 1
+ 14001380p 0
+ 14001385p 1
+ 14001390p 0
+ 14001395p 1
+ 14001400p 0
+ 14001405p 1
+ 14001410p 0
+ 14001415p 1
+ 14001420p 0
+ 14001425p 1
+ 14001430p 0
+ 14001435p 1
+ 14001440p 0
+ 14001445p 1
+ 14001450p 0
+ 14001455p 1
+ 14001460p 0
+ 14001465p 1
+ 14001470p 0
+ 14001475p 1
+ 14001480p 0
+ 14001485p 1
+ 14001490p 0
+ 14001495p 1
+ 14001500p 0
+ 14001505p 1
+ 14001510p 0
+ 14001515p 1
+ 14001520p 0
+ 14001525p 1
+ 14001530p 0
+ 14001535p 1
+ 14001540p 0
+ 14001545p 1
+ 14001550p 0
+ 14001555p 1
+ 14001560p 0
+ 14001565p 1
+ 14001570p 0
+ 14001575p 1
+ 14001580p 0
+ 14001585p 1
+ 14001590p 0
+ 14001595p 1
+ 14001600p 0
+ 14001605p 1
+ 14001610p 0
+ 14001615p 1
+ 14001620p 0
+ 14001625p 1
+ 14001630p 0
+ 14001635p 1
+ 14001640p 0
+ 14001645p 1
+ 14001650p 0
+ 14001655p 1
+ 14001660p 0
+ 14001665p 1
+ 14001670p 0
+ 14001675p 1
+ 14001680p 0
+ 14001685p 1
+ 14001690p 0
+ 14001695p 1
+ 14001700p 0
+ 14001705p 1
+ 14001710p 0
+ 14001715p 1
+ 14001720p 0
+ 14001725p 1
+ 14001730p 0
+ 14001735p 1
+ 14001740p 0
+ 14001745p 1
+ 14001750p 0
+ 14001755p 1
+ 14001760p 0
+ 14001765p 1
+ 14001770p 0
+ 14001775p 1
+ 14001780p 0
+ 14001785p 1
+ 14001790p 0
+ 14001795p 1
+ 14001800p 0
+ 14001805p 1
+ 14001810p 0
+ 14001815p 1
+ 14001820p 0
+ 14001825p 1
+ 14001830p 0
+ 14001835p 1
+ 14001840p 0
+ 14001845p 1
+ 14001850p 0
+ 14001855p 1
+ 14001860p 0
+ 14001865p 1
+ 14001870p 0
+ 14001875p 1
+ 14001880p 0
+ 14001885p 1
+ 14001890p 0
+ 14001895p 1
+ 14001900p 0
+ 14001905p 1
+ 14001910p 0
+ 14001915p 1
+ 14001920p 0
+ 14001925p 1
+ 14001930p 0
+ 14001935p 1
+ 14001940p 0
+ 14001945p 1
+ 14001950p 0
+ 14001955p 1
+ 14001960p 0
+ 14001965p 1
+ 14001970p 0
+ 14001975p 1
+ 14001980p 0
+ 14001985p 1
+ 14001990p 0
+ 14001995p 1
+ 14002000p 0
+ 14002005p 1
+ 14002010p 0
+ 14002015p 1
+ 14002020p 0
+ 14002025p 1
+ 14002030p 0
+ 14002035p 1
+ 14002040p 0
+ 14002045p 1
+ 14002050p 0
+ 14002055p 1
+ 14002060p 0
+ 14002065p 1
+ 14002070p 0
+ 14002075p 1
+ 14002080p 0
+ 14002085p 1
+ 14002090p 0
+ 14002095p 1
+ 14002100p 0
+ 14002105p 1
+ 14002110p 0
+ 14002115p 1
+ 14002120p 0
+ 14002125p 1
+ 14002130p 0
+ 14002135p 1
+ 14002140p 0
+ 14002145p 1
+ 14002150p 0
+ 14002155p 1
+ 14002160p 0
+ 14002165p 1
+ 14002170p 0
+ 14002175p 1
+ 14002180p 0
+ 14002185p 1
+ 14002190p 0
+ 14002195p 1
+ 14002200p 0
+ 14002205p 1
+ 14002210p 0
+ 14002215p 1
+ 14002220p 0
+ 14002225p 1
+ 14002230p 0
+ 14002235p 1
+ 14002240p 0
+ 14002245p 1
+ 14002250p 0
+ 14002255p 1
+ 14002260p 0
+ 14002265p 1
+ 14002270p 0
+ 14002275p 1
+ 14002280p 0
+ 14002285p 1
+ 14002290p 0
+ 14002295p 1
+ 14002300p 0
+ 14002305p 1
+ 14002310p 0
+ 14002315p 1
+ 14002320p 0
+ 14002325p 1
+ 14002330p 0
+ 14002335p 1
+ 14002340p 0
+ 14002345p 1
+ 14002350p 0
+ 14002355p 1
+ 14002360p 0
+ 14002365p 1
+ 14002370p 0
+ 14002375p 1
+ 14002380p 0
+ 14002385p 1
+ 14002390p 0
+ 14002395p 1
+ 14002400p 0
+ 14002405p 1
+ 14002410p 0
+ 14002415p 1
+ 14002420p 0
+ 14002425p 1
+ 14002430p 0
+ 14002435p 1
+ 14002440p 0
+ 14002445p 1
+ 14002450p 0
+ 14002455p 1
+ 14002460p 0
+ 14002465p 1
+ 14002470p 0
+ 14002475p 1
+ 14002480p 0
+ 14002485p 1
+ 14002490p 0
+ 14002495p 1
+ 14002500p 0
+ 14002505p 1
+ 14002510p 0
+ 14002515p 1
+ 14002520p 0
+ 14002525p 1
+ 14002530p 0
+ 14002535p 1
+ 14002540p 0
+ 14002545p 1
+ 14002550p 0
+ 14002555p 1
+ 14002560p 0
+ 14002565p 1
+ 14002570p 0
+ 14002575p 1
+ 14002580p 0
+ 14002585p 1
+ 14002590p 0
+ 14002595p 1
+ 14002600p 0
+ 14002605p 1
+ 14002610p 0
+ 14002615p 1
+ 14002620p 0
+ 14002625p 1
+ 14002630p 0
+ 14002635p 1
+ 14002640p 0
+ 14002645p 1
+ 14002650p 0
+ 14002655p 1
+ 14002660p 0
+ 14002665p 1
+ 14002670p 0
+ 14002675p 1
+ 14002680p 0
+ 14002685p 1
+ 14002690p 0
+ 14002695p 1
+ 14002700p 0
+ 14002705p 1
+ 14002710p 0
+ 14002715p 1
+ 14002720p 0
+ 14002725p 1
+ 14002730p 0
+ 14002735p 1
+ 14002740p 0
+ 14002745p 1
+ 14002750p 0
+ 14002755p 1
+ 14002760p 0
+ 14002765p 1
+ 14002770p 0
+ 14002775p 1
+ 14002780p 0
+ 14002785p 1
+ 14002790p 0
+ 14002795p 1
+ 14002800p 0
+ 14002805p 1
+ 14002810p 0
+ 14002815p 1
+ 14002820p 0
+ 14002825p 1
+ 14002830p 0
+ 14002835p 1
+ 14002840p 0
+ 14002845p 1
+ 14002850p 0
+ 14002855p 1
+ 14002860p 0
+ 14002865p 1
+ 14002870p 0
+ 14002875p 1
+ 14002880p 0
+ 14002885p 1
+ 14002890p 0
+ 14002895p 1
+ 14002900p 0
+ 14002905p 1
+ 14002910p 0
+ 14002915p 1
+ 14002920p 0
+ 14002925p 1
+ 14002930p 0
+ 14002935p 1
+ 14002940p 0
+ 14002945p 1
+ 14002950p 0
+ 14002955p 1
+ 14002960p 0
+ 14002965p 1
+ 14002970p 0
+ 14002975p 1
+ 14002980p 0
+ 14002985p 1
+ 14002990p 0
+ 14002995p 1
+ 14003000p 0
+ 14003005p 1
+ 14003010p 0
+ 14003015p 1
+ 14003020p 0
+ 14003025p 1
+ 14003030p 0
+ 14003035p 1
+ 14003040p 0
+ 14003045p 1
+ 14003050p 0
+ 14003055p 1
+ 14003060p 0
+ 14003065p 1
+ 14003070p 0
+ 14003075p 1
+ 14003080p 0
+ 14003085p 1
+ 14003090p 0
+ 14003095p 1
+ 14003100p 0
+ 14003105p 1
+ 14003110p 0
+ 14003115p 1
+ 14003120p 0
+ 14003125p 1
+ 14003130p 0
+ 14003135p 1
+ 14003140p 0
+ 14003145p 1
+ 14003150p 0
+ 14003155p 1
+ 14003160p 0
+ 14003165p 1
+ 14003170p 0
+ 14003175p 1
+ 14003180p 0
+ 14003185p 1
+ 14003190p 0
+ 14003195p 1
+ 14003200p 0
+ 14003205p 1
+ 14003210p 0
+ 14003215p 1
+ 14003220p 0
+ 14003225p 1
+ 14003230p 0
+ 14003235p 1
+ 14003240p 0
+ 14003245p 1
+ 14003250p 0
+ 14003255p 1
+ 14003260p 0
+ 14003265p 1
+ 14003270p 0
+ 14003275p 1
+ 14003280p 0
+ 14003285p 1
+ 14003290p 0
+ 14003295p 1
+ 14003300p 0
+ 14003305p 1
+ 14003310p 0
+ 14003315p 1
+ 14003320p 0
+ 14003325p 1
+ 14003330p 0
+ 14003335p 1
+ 14003340p 0
+ 14003345p 1
+ 14003350p 0
+ 14003355p 1
+ 14003360p 0
+ 14003365p 1
+ 14003370p 0
+ 14003375p 1
+ 14003380p 0
+ 14003385p 1
+ 14003390p 0
+ 14003395p 1
+ 14003400p 0
+ 14003405p 1
+ 14003410p 0
+ 14003415p 1
+ 14003420p 0
+ 14003425p 1
+ 14003430p 0
+ 14003435p 1
+ 14003440p 0
+ 14003445p 1
+ 14003450p 0
+ 14003455p 1
+ 14003460p 0
+ 14003465p 1
+ 14003470p 0
+ 14003475p 1
+ 14003480p 0
+ 14003485p 1
+ 14003490p 0
+ 14003495p 1
+ 14003500p 0
+ 14003505p 1
+ 14003510p 0
+ 14003515p 1
+ 14003520p 0
+ 14003525p 1
+ 14003530p 0
+ 14003535p 1
+ 14003540p 0
+ 14003545p 1
+ 14003550p 0
+ 14003555p 1
+ 14003560p 0
+ 14003565p 1
+ 14003570p 0
+ 14003575p 1
+ 14003580p 0
+ 14003585p 1
+ 14003590p 0
+ 14003595p 1
+ 14003600p 0
+ 14003605p 1
+ 14003610p 0
+ 14003615p 1
+ 14003620p 0
+ 14003625p 1
+ 14003630p 0
+ 14003635p 1
+ 14003640p 0
+ 14003645p 1
+ 14003650p 0
+ 14003655p 1
+ 14003660p 0
+ 14003665p 1
+ 14003670p 0
+ 14003675p 1
+ 14003680p 0
+ 14003685p 1
+ 14003690p 0
+ 14003695p 1
+ 14003700p 0
+ 14003705p 1
+ 14003710p 0
+ 14003715p 1
+ 14003720p 0
+ 14003725p 1
+ 14003730p 0
+ 14003735p 1
+ 14003740p 0
+ 14003745p 1
+ 14003750p 0
+ 14003755p 1
+ 14003760p 0
+ 14003765p 1
+ 14003770p 0
+ 14003775p 1
+ 14003780p 0
+ 14003785p 1
+ 14003790p 0
+ 14003795p 1
+ 14003800p 0
+ 14003805p 1
+ 14003810p 0
+ 14003815p 1
+ 14003820p 0
+ 14003825p 1
+ 14003830p 0
+ 14003835p 1
+ 14003840p 0
+ 14003845p 1
+ 14003850p 0
+ 14003855p 1
+ 14003860p 0
+ 14003865p 1
+ 14003870p 0
+ 14003875p 1
+ 14003880p 0
+ 14003885p 1
+ 14003890p 0
+ 14003895p 1
+ 14003900p 0
+ 14003905p 1
+ 14003910p 0
+ 14003915p 1
+ 14003920p 0
+ 14003925p 1
+ 14003930p 0
+ 14003935p 1
+ 14003940p 0
+ 14003945p 1
+ 14003950p 0
+ 14003955p 1
+ 14003960p 0
+ 14003965p 1
+ 14003970p 0
+ 14003975p 1
+ 14003980p 0
+ 14003985p 1
+ 14003990p 0
+ 14003995p 1
+ 14004000p 0
+ 14004005p 1
+ 14004010p 0
+ 14004015p 1
+ 14004020p 0
+ 14004025p 1
+ 14004030p 0
+ 14004035p 1
+ 14004040p 0
+ 14004045p 1
+ 14004050p 0
+ 14004055p 1
+ 14004060p 0
+ 14004065p 1
+ 14004070p 0
+ 14004075p 1
+ 14004080p 0
+ 14004085p 1
+ 14004090p 0
+ 14004095p 1
+ 14004100p 0
+ 14004105p 1
+ 14004110p 0
+ 14004115p 1
+ 14004120p 0
+ 14004125p 1
+ 14004130p 0
+ 14004135p 1
+ 14004140p 0
+ 14004145p 1
+ 14004150p 0
+ 14004155p 1
+ 14004160p 0
+ 14004165p 1
+ 14004170p 0
+ 14004175p 1
+ 14004180p 0
+ 14004185p 1
+ 14004190p 0
+ 14004195p 1
+ 14004200p 0
+ 14004205p 1
+ 14004210p 0
+ 14004215p 1
+ 14004220p 0
+ 14004225p 1
+ 14004230p 0
+ 14004235p 1
+ 14004240p 0
+ 14004245p 1
+ 14004250p 0
+ 14004255p 1
+ 14004260p 0
+ 14004265p 1
+ 14004270p 0
+ 14004275p 1
+ 14004280p 0
+ 14004285p 1
+ 14004290p 0
+ 14004295p 1
+ 14004300p 0
+ 14004305p 1
+ 14004310p 0
+ 14004315p 1
+ 14004320p 0
+ 14004325p 1
+ 14004330p 0
+ 14004335p 1
+ 14004340p 0
+ 14004345p 1
+ 14004350p 0
+ 14004355p 1
+ 14004360p 0
+ 14004365p 1
+ 14004370p 0
+ 14004375p 1
+ 14004380p 0
+ 14004385p 1
+ 14004390p 0
+ 14004395p 1
+ 14004400p 0
+ 14004405p 1
+ 14004410p 0
+ 14004415p 1
+ 14004420p 0
+ 14004425p 1
+ 14004430p 0
+ 14004435p 1
+ 14004440p 0
+ 14004445p 1
+ 14004450p 0
+ 14004455p 1
+ 14004460p 0
+ 14004465p 1
+ 14004470p 0
+ 14004475p 1
+ 14004480p 0
+ 14004485p 1
+ 14004490p 0
+ 14004495p 1
+ 14004500p 0
+ 14004505p 1
+ 14004510p 0
+ 14004515p 1
+ 14004520p 0
+ 14004525p 1
+ 14004530p 0
+ 14004535p 1
+ 14004540p 0
+ 14004545p 1
+ 14004550p 0
+ 14004555p 1
+ 14004560p 0
+ 14004565p 1
+ 14004570p 0
+ 14004575p 1
+ 14004580p 0
+ 14004585p 1
+ 14004590p 0
+ 14004595p 1
+ 14004600p 0
+ 14004605p 1
+ 14004610p 0
+ 14004615p 1
+ 14004620p 0
+ 14004625p 1
+ 14004630p 0
+ 14004635p 1
+ 14004640p 0
+ 14004645p 1
+ 14004650p 0
+ 14004655p 1
+ 14004660p 0
+ 14004665p 1
+ 14004670p 0
+ 14004675p 1
+ 14004680p 0
+ 14004685p 1
+ 14004690p 0
+ 14004695p 1
+ 14004700p 0
+ 14004705p 1
+ 14004710p 0
+ 14004715p 1
+ 14004720p 0
+ 14004725p 1
+ 14004730p 0
+ 14004735p 1
+ 14004740p 0
+ 14004745p 1
+ 14004750p 0
+ 14004755p 1
+ 14004760p 0
+ 14004765p 1
+ 14004770p 0
+ 14004775p 1
+ 14004780p 0
+ 14004785p 1
+ 14004790p 0
+ 14004795p 1
+ 14004800p 0
+ 14004805p 1
+ 14004810p 0
+ 14004815p 1
+ 14004820p 0
+ 14004825p 1
+ 14004830p 0
+ 14004835p 1
+ 14004840p 0
+ 14004845p 1
+ 14004850p 0
+ 14004855p 1
+ 14004860p 0
+ 14004865p 1
+ 14004870p 0
+ 14004875p 1
+ 14004880p 0
+ 14004885p 1
+ 14004890p 0
+ 14004895p 1
+ 14004900p 0
+ 14004905p 1
+ 14004910p 0
+ 14004915p 1
+ 14004920p 0
+ 14004925p 1
+ 14004930p 0
+ 14004935p 1
+ 14004940p 0
+ 14004945p 1
+ 14004950p 0
+ 14004955p 1
+ 14004960p 0
+ 14004965p 1
+ 14004970p 0
+ 14004975p 1
+ 14004980p 0
+ 14004985p 1
+ 14004990p 0
+ 14004995p 1
+ 14005000p 0
+ 14005005p 1
+ 14005010p 0
+ 14005015p 1
+ 14005020p 0
+ 14005025p 1
+ 14005030p 0
+ 14005035p 1
+ 14005040p 0
+ 14005045p 1
+ 14005050p 0
+ 14005055p 1
+ 14005060p 0
+ 14005065p 1
+ 14005070p 0
+ 14005075p 1
+ 14005080p 0
+ 14005085p 1
+ 14005090p 0
+ 14005095p 1
+ 14005100p 0
+ 14005105p 1
+ 14005110p 0
+ 14005115p 1
+ 14005120p 0
+ 14005125p 1
+ 14005130p 0
+ 14005135p 1
+ 14005140p 0
+ 14005145p 1
+ 14005150p 0
+ 14005155p 1
+ 14005160p 0
+ 14005165p 1
+ 14005170p 0
+ 14005175p 1
+ 14005180p 0
+ 14005185p 1
+ 14005190p 0
+ 14005195p 1
+ 14005200p 0
+ 14005205p 1
+ 14005210p 0
+ 14005215p 1
+ 14005220p 0
+ 14005225p 1
+ 14005230p 0
+ 14005235p 1
+ 14005240p 0
+ 14005245p 1
+ 14005250p 0
+ 14005255p 1
+ 14005260p 0
+ 14005265p 1
+ 14005270p 0
+ 14005275p 1
+ 14005280p 0
+ 14005285p 1
+ 14005290p 0
+ 14005295p 1
+ 14005300p 0
+ 14005305p 1
+ 14005310p 0
+ 14005315p 1
+ 14005320p 0
+ 14005325p 1
+ 14005330p 0
+ 14005335p 1
+ 14005340p 0
+ 14005345p 1
+ 14005350p 0
+ 14005355p 1
+ 14005360p 0
+ 14005365p 1
+ 14005370p 0
+ 14005375p 1
+ 14005380p 0
+ 14005385p 1
+ 14005390p 0
+ 14005395p 1
+ 14005400p 0
+ 14005405p 1
+ 14005410p 0
+ 14005415p 1
+ 14005420p 0
+ 14005425p 1
+ 14005430p 0
+ 14005435p 1
+ 14005440p 0
+ 14005445p 1
+ 14005450p 0
+ 14005455p 1
+ 14005460p 0
+ 14005465p 1
+ 14005470p 0
+ 14005475p 1
+ 14005480p 0
+ 14005485p 1
+ 14005490p 0
+ 14005495p 1
+ 14005500p 0
+ 14005505p 1
+ 14005510p 0
+ 14005515p 1
+ 14005520p 0
+ 14005525p 1
+ 14005530p 0
+ 14005535p 1
+ 14005540p 0
+ 14005545p 1
+ 14005550p 0
+ 14005555p 1
+ 14005560p 0
+ 14005565p 1
+ 14005570p 0
+ 14005575p 1
+ 14005580p 0
+ 14005585p 1
+ 14005590p 0
+ 14005595p 1
+ 14005600p 0
+ 14005605p 1
+ 14005610p 0
+ 14005615p 1
+ 14005620p 0
+ 14005625p 1
+ 14005630p 0
+ 14005635p 1
+ 14005640p 0
+ 14005645p 1
+ 14005650p 0
+ 14005655p 1
+ 14005660p 0
+ 14005665p 1
+ 14005670p 0
+ 14005675p 1
+ 14005680p 0
+ 14005685p 1
+ 14005690p 0
+ 14005695p 1
+ 14005700p 0
+ 14005705p 1
+ 14005710p 0
+ 14005715p 1
+ 14005720p 0
+ 14005725p 1
+ 14005730p 0
+ 14005735p 1
+ 14005740p 0
+ 14005745p 1
+ 14005750p 0
+ 14005755p 1
+ 14005760p 0
+ 14005765p 1
+ 14005770p 0
+ 14005775p 1
+ 14005780p 0
+ 14005785p 1
+ 14005790p 0
+ 14005795p 1
+ 14005800p 0
+ 14005805p 1
+ 14005810p 0
+ 14005815p 1
+ 14005820p 0
+ 14005825p 1
+ 14005830p 0
+ 14005835p 1
+ 14005840p 0
+ 14005845p 1
+ 14005850p 0
+ 14005855p 1
+ 14005860p 0
+ 14005865p 1
+ 14005870p 0
+ 14005875p 1
+ 14005880p 0
+ 14005885p 1
+ 14005890p 0
+ 14005895p 1
+ 14005900p 0
+ 14005905p 1
+ 14005910p 0
+ 14005915p 1
+ 14005920p 0
+ 14005925p 1
+ 14005930p 0
+ 14005935p 1
+ 14005940p 0
+ 14005945p 1
+ 14005950p 0
+ 14005955p 1
+ 14005960p 0
+ 14005965p 1
+ 14005970p 0
+ 14005975p 1
+ 14005980p 0
+ 14005985p 1
+ 14005990p 0
+ 14005995p 1
+ 14006000p 0
+ 14006005p 1
+ 14006010p 0
+ 14006015p 1
+ 14006020p 0
+ 14006025p 1
+ 14006030p 0
+ 14006035p 1
+ 14006040p 0
+ 14006045p 1
+ 14006050p 0
+ 14006055p 1
+ 14006060p 0
+ 14006065p 1
+ 14006070p 0
+ 14006075p 1
+ 14006080p 0
+ 14006085p 1
+ 14006090p 0
+ 14006095p 1
+ 14006100p 0
+ 14006105p 1
+ 14006110p 0
+ 14006115p 1
+ 14006120p 0
+ 14006125p 1
+ 14006130p 0
+ 14006135p 1
+ 14006140p 0
+ 14006145p 1
+ 14006150p 0
+ 14006155p 1
+ 14006160p 0
+ 14006165p 1
+ 14006170p 0
+ 14006175p 1
+ 14006180p 0
+ 14006185p 1
+ 14006190p 0
+ 14006195p 1
+ 14006200p 0
+ 14006205p 1
+ 14006210p 0
+ 14006215p 1
+ 14006220p 0
+ 14006225p 1
+ 14006230p 0
+ 14006235p 1
+ 14006240p 0
+ 14006245p 1
+ 14006250p 0
+ 14006255p 1
+ 14006260p 0
+ 14006265p 1
+ 14006270p 0
+ 14006275p 1
+ 14006280p 0
+ 14006285p 1
+ 14006290p 0
+ 14006295p 1
+ 14006300p 0
+ 14006305p 1
+ 14006310p 0
+ 14006315p 1
+ 14006320p 0
+ 14006325p 1
+ 14006330p 0
+ 14006335p 1
+ 14006340p 0
+ 14006345p 1
+ 14006350p 0
+ 14006355p 1
+ 14006360p 0
+ 14006365p 1
+ 14006370p 0
+ 14006375p 1
+ 14006380p 0
+ 14006385p 1
+ 14006390p 0
+ 14006395p 1
+ 14006400p 0
+ 14006405p 1
+ 14006410p 0
+ 14006415p 1
+ 14006420p 0
+ 14006425p 1
+ 14006430p 0
+ 14006435p 1
+ 14006440p 0
+ 14006445p 1
+ 14006450p 0
+ 14006455p 1
+ 14006460p 0
+ 14006465p 1
+ 14006470p 0
+ 14006475p 1
+ 14006480p 0
+ 14006485p 1
+ 14006490p 0
+ 14006495p 1
+ 14006500p 0
+ 14006505p 1
+ 14006510p 0
+ 14006515p 1
+ 14006520p 0
+ 14006525p 1
+ 14006530p 0
+ 14006535p 1
+ 14006540p 0
+ 14006545p 1
+ 14006550p 0
+ 14006555p 1
+ 14006560p 0
+ 14006565p 1
+ 14006570p 0
+ 14006575p 1
+ 14006580p 0
+ 14006585p 1
+ 14006590p 0
+ 14006595p 1
+ 14006600p 0
+ 14006605p 1
+ 14006610p 0
+ 14006615p 1
+ 14006620p 0
+ 14006625p 1
+ 14006630p 0
+ 14006635p 1
+ 14006640p 0
+ 14006645p 1
+ 14006650p 0
+ 14006655p 1
+ 14006660p 0
+ 14006665p 1
+ 14006670p 0
+ 14006675p 1
+ 14006680p 0
+ 14006685p 1
+ 14006690p 0
+ 14006695p 1
+ 14006700p 0
+ 14006705p 1
+ 14006710p 0
+ 14006715p 1
+ 14006720p 0
+ 14006725p 1
+ 14006730p 0
+ 14006735p 1
+ 14006740p 0
+ 14006745p 1
+ 14006750p 0
+ 14006755p 1
+ 14006760p 0
+ 14006765p 1
+ 14006770p 0
+ 14006775p 1
+ 14006780p 0
+ 14006785p 1
+ 14006790p 0
+ 14006795p 1
+ 14006800p 0
+ 14006805p 1
+ 14006810p 0
+ 14006815p 1
+ 14006820p 0
+ 14006825p 1
+ 14006830p 0
+ 14006835p 1
+ 14006840p 0
+ 14006845p 1
+ 14006850p 0
+ 14006855p 1
+ 14006860p 0
+ 14006865p 1
+ 14006870p 0
+ 14006875p 1
+ 14006880p 0
+ 14006885p 1
+ 14006890p 0
+ 14006895p 1
+ 14006900p 0
+ 14006905p 1
+ 14006910p 0
+ 14006915p 1
+ 14006920p 0
+ 14006925p 1
+ 14006930p 0
+ 14006935p 1
+ 14006940p 0
+ 14006945p 1
+ 14006950p 0
+ 14006955p 1
+ 14006960p 0
+ 14006965p 1
+ 14006970p 0
+ 14006975p 1
+ 14006980p 0
+ 14006985p 1
+ 14006990p 0
+ 14006995p 1
+ 14007000p 0
+ 14007005p 1
+ 14007010p 0
+ 14007015p 1
+ 14007020p 0
+ 14007025p 1
+ 14007030p 0
+ 14007035p 1
+ 14007040p 0
+ 14007045p 1
+ 14007050p 0
+ 14007055p 1
+ 14007060p 0
+ 14007065p 1
+ 14007070p 0
+ 14007075p 1
+ 14007080p 0
+ 14007085p 1
+ 14007090p 0
+ 14007095p 1
+ 14007100p 0
+ 14007105p 1
+ 14007110p 0
+ 14007115p 1
+ 14007120p 0
+ 14007125p 1
+ 14007130p 0
+ 14007135p 1
+ 14007140p 0
+ 14007145p 1
+ 14007150p 0
+ 14007155p 1
+ 14007160p 0
+ 14007165p 1
+ 14007170p 0
+ 14007175p 1
+ 14007180p 0
+ 14007185p 1
+ 14007190p 0
+ 14007195p 1
+ 14007200p 0
+ 14007205p 1
+ 14007210p 0
+ 14007215p 1
+ 14007220p 0
+ 14007225p 1
+ 14007230p 0
+ 14007235p 1
+ 14007240p 0
+ 14007245p 1
+ 14007250p 0
+ 14007255p 1
+ 14007260p 0
+ 14007265p 1
+ 14007270p 0
+ 14007275p 1
+ 14007280p 0
+ 14007285p 1
+ 14007290p 0
+ 14007295p 1
+ 14007300p 0
+ 14007305p 1
+ 14007310p 0
+ 14007315p 1
+ 14007320p 0
+ 14007325p 1
+ 14007330p 0
+ 14007335p 1
+ 14007340p 0
+ 14007345p 1
+ 14007350p 0
+ 14007355p 1
+ 14007360p 0
+ 14007365p 1
+ 14007370p 0
+ 14007375p 1
+ 14007380p 0
+ 14007385p 1
+ 14007390p 0
+ 14007395p 1
+ 14007400p 0
+ 14007405p 1
+ 14007410p 0
+ 14007415p 1
+ 14007420p 0
+ 14007425p 1
+ 14007430p 0
+ 14007435p 1
+ 14007440p 0
+ 14007445p 1
+ 14007450p 0
+ 14007455p 1
+ 14007460p 0
+ 14007465p 1
+ 14007470p 0
+ 14007475p 1
+ 14007480p 0
+ 14007485p 1
+ 14007490p 0
+ 14007495p 1
+ 14007500p 0
+ 14007505p 1
+ 14007510p 0
+ 14007515p 1
+ 14007520p 0
+ 14007525p 1
+ 14007530p 0
+ 14007535p 1
+ 14007540p 0
+ 14007545p 1
+ 14007550p 0
+ 14007555p 1
+ 14007560p 0
+ 14007565p 1
+ 14007570p 0
+ 14007575p 1
+ 14007580p 0
+ 14007585p 1
+ 14007590p 0
+ 14007595p 1
+ 14007600p 0
+ 14007605p 1
+ 14007610p 0
+ 14007615p 1
+ 14007620p 0
+ 14007625p 1
+ 14007630p 0
+ 14007635p 1
+ 14007640p 0
+ 14007645p 1
+ 14007650p 0
+ 14007655p 1
+ 14007660p 0
+ 14007665p 1
+ 14007670p 0
+ 14007675p 1
+ 14007680p 0
+ 14007685p 1
+ 14007690p 0
+ 14007695p 1
+ 14007700p 0
+ 14007705p 1
+ 14007710p 0
+ 14007715p 1
+ 14007720p 0
+ 14007725p 1
+ 14007730p 0
+ 14007735p 1
+ 14007740p 0
+ 14007745p 1
+ 14007750p 0
+ 14007755p 1
+ 14007760p 0
+ 14007765p 1
+ 14007770p 0
+ 14007775p 1
+ 14007780p 0
+ 14007785p 1
+ 14007790p 0
+ 14007795p 1
+ 14007800p 0
+ 14007805p 1
+ 14007810p 0
+ 14007815p 1
+ 14007820p 0
+ 14007825p 1
+ 14007830p 0
+ 14007835p 1
+ 14007840p 0
+ 14007845p 1
+ 14007850p 0
+ 14007855p 1
+ 14007860p 0
+ 14007865p 1
+ 14007870p 0
+ 14007875p 1
+ 14007880p 0
+ 14007885p 1
+ 14007890p 0
+ 14007895p 1
+ 14007900p 0
+ 14007905p 1
+ 14007910p 0
+ 14007915p 1
+ 14007920p 0
+ 14007925p 1
+ 14007930p 0
+ 14007935p 1
+ 14007940p 0
+ 14007945p 1
+ 14007950p 0
+ 14007955p 1
+ 14007960p 0
+ 14007965p 1
+ 14007970p 0
+ 14007975p 1
+ 14007980p 0
+ 14007985p 1
+ 14007990p 0
+ 14007995p 1
+ 14008000p 0
+ 14008005p 1
+ 14008010p 0
+ 14008015p 1
+ 14008020p 0
+ 14008025p 1
+ 14008030p 0
+ 14008035p 1
+ 14008040p 0
+ 14008045p 1
+ 14008050p 0
+ 14008055p 1
+ 14008060p 0
+ 14008065p 1
+ 14008070p 0
+ 14008075p 1
+ 14008080p 0
+ 14008085p 1
+ 14008090p 0
+ 14008095p 1
+ 14008100p 0
+ 14008105p 1
+ 14008110p 0
+ 14008115p 1
+ 14008120p 0
+ 14008125p 1
+ 14008130p 0
+ 14008135p 1
+ 14008140p 0
+ 14008145p 1
+ 14008150p 0
+ 14008155p 1
+ 14008160p 0
+ 14008165p 1
+ 14008170p 0
+ 14008175p 1
+ 14008180p 0
+ 14008185p 1
+ 14008190p 0
+ 14008195p 1
+ 14008200p 0
+ 14008205p 1
+ 14008210p 0
+ 14008215p 1
+ 14008220p 0
+ 14008225p 1
+ 14008230p 0
+ 14008235p 1
+ 14008240p 0
+ 14008245p 1
+ 14008250p 0
+ 14008255p 1
+ 14008260p 0
+ 14008265p 1
+ 14008270p 0
+ 14008275p 1
+ 14008280p 0
+ 14008285p 1
+ 14008290p 0
+ 14008295p 1
+ 14008300p 0
+ 14008305p 1
+ 14008310p 0
+ 14008315p 1
+ 14008320p 0
+ 14008325p 1
+ 14008330p 0
+ 14008335p 1
+ 14008340p 0
+ 14008345p 1
+ 14008350p 0
+ 14008355p 1
+ 14008360p 0
+ 14008365p 1
+ 14008370p 0
+ 14008375p 1
+ 14008380p 0
+ 14008385p 1
+ 14008390p 0
+ 14008395p 1
+ 14008400p 0
+ 14008405p 1
+ 14008410p 0
+ 14008415p 1
+ 14008420p 0
+ 14008425p 1
+ 14008430p 0
+ 14008435p 1
+ 14008440p 0
+ 14008445p 1
+ 14008450p 0
+ 14008455p 1
+ 14008460p 0
+ 14008465p 1
+ 14008470p 0
+ 14008475p 1
+ 14008480p 0
+ 14008485p 1
+ 14008490p 0
+ 14008495p 1
+ 14008500p 0
+ 14008505p 1
+ 14008510p 0
+ 14008515p 1
+ 14008520p 0
+ 14008525p 1
+ 14008530p 0
+ 14008535p 1
+ 14008540p 0
+ 14008545p 1
+ 14008550p 0
+ 14008555p 1
+ 14008560p 0
+ 14008565p 1
+ 14008570p 0
+ 14008575p 1
+ 14008580p 0
+ 14008585p 1
+ 14008590p 0
+ 14008595p 1
+ 14008600p 0
+ 14008605p 1
+ 14008610p 0
+ 14008615p 1
+ 14008620p 0
+ 14008625p 1
+ 14008630p 0
+ 14008635p 1
+ 14008640p 0
+ 14008645p 1
+ 14008650p 0
+ 14008655p 1
+ 14008660p 0
+ 14008665p 1
+ 14008670p 0
+ 14008675p 1
+ 14008680p 0
+ 14008685p 1
+ 14008690p 0
+ 14008695p 1
+ 14008700p 0
+ 14008705p 1
+ 14008710p 0
+ 14008715p 1
+ 14008720p 0
+ 14008725p 1
+ 14008730p 0
+ 14008735p 1
+ 14008740p 0
+ 14008745p 1
+ 14008750p 0
+ 14008755p 1
+ 14008760p 0
+ 14008765p 1
+ 14008770p 0
+ 14008775p 1
+ 14008780p 0
+ 14008785p 1
+ 14008790p 0
+ 14008795p 1
+ 14008800p 0
+ 14008805p 1
+ 14008810p 0
+ 14008815p 1
+ 14008820p 0
+ 14008825p 1
+ 14008830p 0
+ 14008835p 1
+ 14008840p 0
+ 14008845p 1
+ 14008850p 0
+ 14008855p 1
+ 14008860p 0
+ 14008865p 1
+ 14008870p 0
+ 14008875p 1
+ 14008880p 0
+ 14008885p 1
+ 14008890p 0
+ 14008895p 1
+ 14008900p 0
+ 14008905p 1
+ 14008910p 0
+ 14008915p 1
+ 14008920p 0
+ 14008925p 1
+ 14008930p 0
+ 14008935p 1
+ 14008940p 0
+ 14008945p 1
+ 14008950p 0
+ 14008955p 1
+ 14008960p 0
+ 14008965p 1
+ 14008970p 0
+ 14008975p 1
+ 14008980p 0
+ 14008985p 1
+ 14008990p 0
+ 14008995p 1
+ 14009000p 0
+ 14009005p 1
+ 14009010p 0
+ 14009015p 1
+ 14009020p 0
+ 14009025p 1
+ 14009030p 0
+ 14009035p 1
+ 14009040p 0
+ 14009045p 1
+ 14009050p 0
+ 14009055p 1
+ 14009060p 0
+ 14009065p 1
+ 14009070p 0
+ 14009075p 1
+ 14009080p 0
+ 14009085p 1
+ 14009090p 0
+ 14009095p 1
+ 14009100p 0
+ 14009105p 1
+ 14009110p 0
+ 14009115p 1
+ 14009120p 0
+ 14009125p 1
+ 14009130p 0
+ 14009135p 1
+ 14009140p 0
+ 14009145p 1
+ 14009150p 0
+ 14009155p 1
+ 14009160p 0
+ 14009165p 1
+ 14009170p 0
+ 14009175p 1
+ 14009180p 0
+ 14009185p 1
+ 14009190p 0
+ 14009195p 1
+ 14009200p 0
+ 14009205p 1
+ 14009210p 0
+ 14009215p 1
+ 14009220p 0
+ 14009225p 1
+ 14009230p 0
+ 14009235p 1
+ 14009240p 0
+ 14009245p 1
+ 14009250p 0
+ 14009255p 1
+ 14009260p 0
+ 14009265p 1
+ 14009270p 0
+ 14009275p 1
+ 14009280p 0
+ 14009285p 1
+ 14009290p 0
+ 14009295p 1
+ 14009300p 0
+ 14009305p 1
+ 14009310p 0
+ 14009315p 1
+ 14009320p 0
+ 14009325p 1
+ 14009330p 0
+ 14009335p 1
+ 14009340p 0
+ 14009345p 1
+ 14009350p 0
+ 14009355p 1
+ 14009360p 0
+ 14009365p 1
+ 14009370p 0
+ 14009375p 1
+ 14009380p 0
+ 14009385p 1
+ 14009390p 0
+ 14009395p 1
+ 14009400p 0
+ 14009405p 1
+ 14009410p 0
+ 14009415p 1
+ 14009420p 0
+ 14009425p 1
+ 14009430p 0
+ 14009435p 1
+ 14009440p 0
+ 14009445p 1
+ 14009450p 0
+ 14009455p 1
+ 14009460p 0
+ 14009465p 1
+ 14009470p 0
+ 14009475p 1
+ 14009480p 0
+ 14009485p 1
+ 14009490p 0
+ 14009495p 1
+ 14009500p 0
+ 14009505p 1
+ 14009510p 0
+ 14009515p 1
+ 14009520p 0
+ 14009525p 1
+ 14009530p 0
+ 14009535p 1
+ 14009540p 0
+ 14009545p 1
+ 14009550p 0
+ 14009555p 1
+ 14009560p 0
+ 14009565p 1
+ 14009570p 0
+ 14009575p 1
+ 14009580p 0
+ 14009585p 1
+ 14009590p 0
+ 14009595p 1
+ 14009600p 0
+ 14009605p 1
+ 14009610p 0
+ 14009615p 1
+ 14009620p 0
+ 14009625p 1
+ 14009630p 0
+ 14009635p 1
+ 14009640p 0
+ 14009645p 1
+ 14009650p 0
+ 14009655p 1
+ 14009660p 0
+ 14009665p 1
+ 14009670p 0
+ 14009675p 1
+ 14009680p 0
+ 14009685p 1
+ 14009690p 0
+ 14009695p 1
+ 14009700p 0
+ 14009705p 1
+ 14009710p 0
+ 14009715p 1
+ 14009720p 0
+ 14009725p 1
+ 14009730p 0
+ 14009735p 1
+ 14009740p 0
+ 14009745p 1
+ 14009750p 0
+ 14009755p 1
+ 14009760p 0
+ 14009765p 1
+ 14009770p 0
+ 14009775p 1
+ 14009780p 0
+ 14009785p 1
+ 14009790p 0
+ 14009795p 1
+ 14009800p 0
+ 14009805p 1
+ 14009810p 0
+ 14009815p 1
+ 14009820p 0
+ 14009825p 1
+ 14009830p 0
+ 14009835p 1
+ 14009840p 0
+ 14009845p 1
+ 14009850p 0
+ 14009855p 1
+ 14009860p 0
+ 14009865p 1
+ 14009870p 0
+ 14009875p 1
+ 14009880p 0
+ 14009885p 1
+ 14009890p 0
+ 14009895p 1
+ 14009900p 0
+ 14009905p 1
+ 14009910p 0
+ 14009915p 1
+ 14009920p 0
+ 14009925p 1
+ 14009930p 0
+ 14009935p 1
+ 14009940p 0
+ 14009945p 1
+ 14009950p 0
+ 14009955p 1
+ 14009960p 0
+ 14009965p 1
+ 14009970p 0
+ 14009975p 1
+ 14009980p 0
+ 14009985p 1
+ 14009990p 0
+ 14009995p 1
+ 14010000p 0
+ 14010005p 1
+ 14010010p 0
+ 14010015p 1
+ 14010020p 0
+ 14010025p 1
+ 14010030p 0
+ 14010035p 1
+ 14010040p 0
+ 14010045p 1
+ 14010050p 0
+ 14010055p 1
+ 14010060p 0
+ 14010065p 1
+ 14010070p 0
+ 14010075p 1
+ 14010080p 0
+ 14010085p 1
+ 14010090p 0
+ 14010095p 1
+ 14010100p 0
+ 14010105p 1
+ 14010110p 0
+ 14010115p 1
+ 14010120p 0
+ 14010125p 1
+ 14010130p 0
+ 14010135p 1
+ 14010140p 0
+ 14010145p 1
+ 14010150p 0
+ 14010155p 1
+ 14010160p 0
+ 14010165p 1
+ 14010170p 0
+ 14010175p 1
+ 14010180p 0
+ 14010185p 1
+ 14010190p 0
+ 14010195p 1
+ 14010200p 0
+ 14010205p 1
+ 14010210p 0
+ 14010215p 1
+ 14010220p 0
+ 14010225p 1
+ 14010230p 0
+ 14010235p 1
+ 14010240p 0
+ 14010245p 1
+ 14010250p 0
+ 14010255p 1
+ 14010260p 0
+ 14010265p 1
+ 14010270p 0
+ 14010275p 1
+ 14010280p 0
+ 14010285p 1
+ 14010290p 0
+ 14010295p 1
+ 14010300p 0
+ 14010305p 1
+ 14010310p 0
+ 14010315p 1
+ 14010320p 0
+ 14010325p 1
+ 14010330p 0
+ 14010335p 1
+ 14010340p 0
+ 14010345p 1
+ 14010350p 0
+ 14010355p 1
+ 14010360p 0
+ 14010365p 1
+ 14010370p 0
+ 14010375p 1
+ 14010380p 0
+ 14010385p 1
+ 14010390p 0
+ 14010395p 1
+ 14010400p 0
+ 14010405p 1
+ 14010410p 0
+ 14010415p 1
+ 14010420p 0
+ 14010425p 1
+ 14010430p 0
+ 14010435p 1
+ 14010440p 0
+ 14010445p 1
+ 14010450p 0
+ 14010455p 1
+ 14010460p 0
+ 14010465p 1
+ 14010470p 0
+ 14010475p 1
+ 14010480p 0
+ 14010485p 1
+ 14010490p 0
+ 14010495p 1
+ 14010500p 0
+ 14010505p 1
+ 14010510p 0
+ 14010515p 1
+ 14010520p 0
+ 14010525p 1
+ 14010530p 0
+ 14010535p 1
+ 14010540p 0
+ 14010545p 1
+ 14010550p 0
+ 14010555p 1
+ 14010560p 0
+ 14010565p 1
+ 14010570p 0
+ 14010575p 1
+ 14010580p 0
+ 14010585p 1
+ 14010590p 0
+ 14010595p 1
+ 14010600p 0
+ 14010605p 1
+ 14010610p 0
+ 14010615p 1
+ 14010620p 0
+ 14010625p 1
+ 14010630p 0
+ 14010635p 1
+ 14010640p 0
+ 14010645p 1
+ 14010650p 0
+ 14010655p 1
+ 14010660p 0
+ 14010665p 1
+ 14010670p 0
+ 14010675p 1
+ 14010680p 0
+ 14010685p 1
+ 14010690p 0
+ 14010695p 1
+ 14010700p 0
+ 14010705p 1
+ 14010710p 0
+ 14010715p 1
+ 14010720p 0
+ 14010725p 1
+ 14010730p 0
+ 14010735p 1
+ 14010740p 0
+ 14010745p 1
+ 14010750p 0
+ 14010755p 1
+ 14010760p 0
+ 14010765p 1
+ 14010770p 0
+ 14010775p 1
+ 14010780p 0
+ 14010785p 1
+ 14010790p 0
+ 14010795p 1
+ 14010800p 0
+ 14010805p 1
+ 14010810p 0
+ 14010815p 1
+ 14010820p 0
+ 14010825p 1
+ 14010830p 0
+ 14010835p 1
+ 14010840p 0
+ 14010845p 1
+ 14010850p 0
+ 14010855p 1
+ 14010860p 0
+ 14010865p 1
+ 14010870p 0
+ 14010875p 1
+ 14010880p 0
+ 14010885p 1
+ 14010890p 0
+ 14010895p 1
+ 14010900p 0
+ 14010905p 1
+ 14010910p 0
+ 14010915p 1
+ 14010920p 0
+ 14010925p 1
+ 14010930p 0
+ 14010935p 1
+ 14010940p 0
+ 14010945p 1
+ 14010950p 0
+ 14010955p 1
+ 14010960p 0
+ 14010965p 1
+ 14010970p 0
+ 14010975p 1
+ 14010980p 0
+ 14010985p 1
+ 14010990p 0
+ 14010995p 1
+ 14011000p 0
+ 14011005p 1
+ 14011010p 0
+ 14011015p 1
+ 14011020p 0
+ 14011025p 1
+ 14011030p 0
+ 14011035p 1
+ 14011040p 0
+ 14011045p 1
+ 14011050p 0
+ 14011055p 1
+ 14011060p 0
+ 14011065p 1
+ 14011070p 0
+ 14011075p 1
+ 14011080p 0
+ 14011085p 1
+ 14011090p 0
+ 14011095p 1
+ 14011100p 0
+ 14011105p 1
+ 14011110p 0
+ 14011115p 1
+ 14011120p 0
+ 14011125p 1
+ 14011130p 0
+ 14011135p 1
+ 14011140p 0
+ 14011145p 1
+ 14011150p 0
+ 14011155p 1
+ 14011160p 0
+ 14011165p 1
+ 14011170p 0
+ 14011175p 1
+ 14011180p 0
+ 14011185p 1
+ 14011190p 0
+ 14011195p 1
+ 14011200p 0
+ 14011205p 1
+ 14011210p 0
+ 14011215p 1
+ 14011220p 0
+ 14011225p 1
+ 14011230p 0
+ 14011235p 1
+ 14011240p 0
+ 14011245p 1
+ 14011250p 0
+ 14011255p 1
+ 14011260p 0
+ 14011265p 1
+ 14011270p 0
+ 14011275p 1
+ 14011280p 0
+ 14011285p 1
+ 14011290p 0
+ 14011295p 1
+ 14011300p 0
+ 14011305p 1
+ 14011310p 0
+ 14011315p 1
+ 14011320p 0
+ 14011325p 1
+ 14011330p 0
+ 14011335p 1
+ 14011340p 0
+ 14011345p 1
+ 14011350p 0
+ 14011355p 1
+ 14011360p 0
+ 14011365p 1
+ 14011370p 0
+ 14011375p 1
+ 14011380p 0
+ 14011385p 1
+ 14011390p 0
+ 14011395p 1
+ 14011400p 0
+ 14011405p 1
+ 14011410p 0
+ 14011415p 1
+ 14011420p 0
+ 14011425p 1
+ 14011430p 0
+ 14011435p 1
+ 14011440p 0
+ 14011445p 1
+ 14011450p 0
+ 14011455p 1
+ 14011460p 0
+ 14011465p 1
+ 14011470p 0
+ 14011475p 1
+ 14011480p 0
+ 14011485p 1
+ 14011490p 0
+ 14011495p 1
+ 14011500p 0
+ 14011505p 1
+ 14011510p 0
+ 14011515p 1
+ 14011520p 0
+ 14011525p 1
+ 14011530p 0
+ 14011535p 1
+ 14011540p 0
+ 14011545p 1
+ 14011550p 0
+ 14011555p 1
+ 14011560p 0
+ 14011565p 1
+ 14011570p 0
+ 14011575p 1
+ 14011580p 0
+ 14011585p 1
+ 14011590p 0
+ 14011595p 1
+ 14011600p 0
+ 14011605p 1
+ 14011610p 0
+ 14011615p 1
+ 14011620p 0
+ 14011625p 1
+ 14011630p 0
+ 14011635p 1
+ 14011640p 0
+ 14011645p 1
+ 14011650p 0
+ 14011655p 1
+ 14011660p 0
+ 14011665p 1
+ 14011670p 0
+ 14011675p 1
+ 14011680p 0
+ 14011685p 1
+ 14011690p 0
+ 14011695p 1
+ 14011700p 0
+ 14011705p 1
+ 14011710p 0
+ 14011715p 1
+ 14011720p 0
+ 14011725p 1
+ 14011730p 0
+ 14011735p 1
+ 14011740p 0
+ 14011745p 1
+ 14011750p 0
+ 14011755p 1
+ 14011760p 0
+ 14011765p 1
+ 14011770p 0
+ 14011775p 1
+ 14011780p 0
+ 14011785p 1
+ 14011790p 0
+ 14011795p 1
+ 14011800p 0
+ 14011805p 1
+ 14011810p 0
+ 14011815p 1
+ 14011820p 0
+ 14011825p 1
+ 14011830p 0
+ 14011835p 1
+ 14011840p 0
+ 14011845p 1
+ 14011850p 0
+ 14011855p 1
+ 14011860p 0
+ 14011865p 1
+ 14011870p 0
+ 14011875p 1
+ 14011880p 0
+ 14011885p 1
+ 14011890p 0
+ 14011895p 1
+ 14011900p 0
+ 14011905p 1
+ 14011910p 0
+ 14011915p 1
+ 14011920p 0
+ 14011925p 1
+ 14011930p 0
+ 14011935p 1
+ 14011940p 0
+ 14011945p 1
+ 14011950p 0
+ 14011955p 1
+ 14011960p 0
+ 14011965p 1
+ 14011970p 0
+ 14011975p 1
+ 14011980p 0
+ 14011985p 1
+ 14011990p 0
+ 14011995p 1
+ 14012000p 0
+ 14012005p 1
+ 14012010p 0
+ 14012015p 1
+ 14012020p 0
+ 14012025p 1
+ 14012030p 0
+ 14012035p 1
+ 14012040p 0
+ 14012045p 1
+ 14012050p 0
+ 14012055p 1
+ 14012060p 0
+ 14012065p 1
+ 14012070p 0
+ 14012075p 1
+ 14012080p 0
+ 14012085p 1
+ 14012090p 0
+ 14012095p 1
+ 14012100p 0
+ 14012105p 1
+ 14012110p 0
+ 14012115p 1
+ 14012120p 0
+ 14012125p 1
+ 14012130p 0
+ 14012135p 1
+ 14012140p 0
+ 14012145p 1
+ 14012150p 0
+ 14012155p 1
+ 14012160p 0
+ 14012165p 1
+ 14012170p 0
+ 14012175p 1
+ 14012180p 0
+ 14012185p 1
+ 14012190p 0
+ 14012195p 1
+ 14012200p 0
+ 14012205p 1
+ 14012210p 0
+ 14012215p 1
+ 14012220p 0
+ 14012225p 1
+ 14012230p 0
+ 14012235p 1
+ 14012240p 0
+ 14012245p 1
+ 14012250p 0
+ 14012255p 1
+ 14012260p 0
+ 14012265p 1
+ 14012270p 0
+ 14012275p 1
+ 14012280p 0
+ 14012285p 1
+ 14012290p 0
+ 14012295p 1
+ 14012300p 0
+ 14012305p 1
+ 14012310p 0
+ 14012315p 1
+ 14012320p 0
+ 14012325p 1
+ 14012330p 0
+ 14012335p 1
+ 14012340p 0
+ 14012345p 1
+ 14012350p 0
+ 14012355p 1
+ 14012360p 0
+ 14012365p 1
+ 14012370p 0
+ 14012375p 1
+ 14012380p 0
+ 14012385p 1
+ 14012390p 0
+ 14012395p 1
+ 14012400p 0
+ 14012405p 1
+ 14012410p 0
+ 14012415p 1
+ 14012420p 0
+ 14012425p 1
+ 14012430p 0
+ 14012435p 1
+ 14012440p 0
+ 14012445p 1
+ 14012450p 0
+ 14012455p 1
+ 14012460p 0
+ 14012465p 1
+ 14012470p 0
+ 14012475p 1
+ 14012480p 0
+ 14012485p 1
+ 14012490p 0
+ 14012495p 1
+ 14012500p 0
+ 14012505p 1
+ 14012510p 0
+ 14012515p 1
+ 14012520p 0
+ 14012525p 1
+ 14012530p 0
+ 14012535p 1
+ 14012540p 0
+ 14012545p 1
+ 14012550p 0
+ 14012555p 1
+ 14012560p 0
+ 14012565p 1
+ 14012570p 0
+ 14012575p 1
+ 14012580p 0
+ 14012585p 1
+ 14012590p 0
+ 14012595p 1
+ 14012600p 0
+ 14012605p 1
+ 14012610p 0
+ 14012615p 1
+ 14012620p 0
+ 14012625p 1
+ 14012630p 0
+ 14012635p 1
+ 14012640p 0
+ 14012645p 1
+ 14012650p 0
+ 14012655p 1
+ 14012660p 0
+ 14012665p 1
+ 14012670p 0
+ 14012675p 1
+ 14012680p 0
+ 14012685p 1
+ 14012690p 0
+ 14012695p 1
+ 14012700p 0
+ 14012705p 1
+ 14012710p 0
+ 14012715p 1
+ 14012720p 0
+ 14012725p 1
+ 14012730p 0
+ 14012735p 1
+ 14012740p 0
+ 14012745p 1
+ 14012750p 0
+ 14012755p 1
+ 14012760p 0
+ 14012765p 1
+ 14012770p 0
+ 14012775p 1
+ 14012780p 0
+ 14012785p 1
+ 14012790p 0
+ 14012795p 1
+ 14012800p 0
+ 14012805p 1
+ 14012810p 0
+ 14012815p 1
+ 14012820p 0
+ 14012825p 1
+ 14012830p 0
+ 14012835p 1
+ 14012840p 0
+ 14012845p 1
+ 14012850p 0
+ 14012855p 1
+ 14012860p 0
+ 14012865p 1
+ 14012870p 0
+ 14012875p 1
+ 14012880p 0
+ 14012885p 1
+ 14012890p 0
+ 14012895p 1
+ 14012900p 0
+ 14012905p 1
+ 14012910p 0
+ 14012915p 1
+ 14012920p 0
+ 14012925p 1
+ 14012930p 0
+ 14012935p 1
+ 14012940p 0
+ 14012945p 1
+ 14012950p 0
+ 14012955p 1
+ 14012960p 0
+ 14012965p 1
+ 14012970p 0
+ 14012975p 1
+ 14012980p 0
+ 14012985p 1
+ 14012990p 0
+ 14012995p 1
+ 14013000p 0
+ 14013005p 1
+ 14013010p 0
+ 14013015p 1
+ 14013020p 0
+ 14013025p 1
+ 14013030p 0
+ 14013035p 1
+ 14013040p 0
+ 14013045p 1
+ 14013050p 0
+ 14013055p 1
+ 14013060p 0
+ 14013065p 1
+ 14013070p 0
+ 14013075p 1
+ 14013080p 0
+ 14013085p 1
+ 14013090p 0
+ 14013095p 1
+ 14013100p 0
+ 14013105p 1
+ 14013110p 0
+ 14013115p 1
+ 14013120p 0
+ 14013125p 1
+ 14013130p 0
+ 14013135p 1
+ 14013140p 0
+ 14013145p 1
+ 14013150p 0
+ 14013155p 1
+ 14013160p 0
+ 14013165p 1
+ 14013170p 0
+ 14013175p 1
+ 14013180p 0
+ 14013185p 1
+ 14013190p 0
+ 14013195p 1
+ 14013200p 0
+ )
Rgrid grid 0 1k

.save v(vcc) v(xdut.ea) v(xdut.cb)

.control
set num_threads=1
set norefvalue
option method=gear
tran 1000p 14013200p 0 1000p uic
let vce1 = v(vcc) - v(xdut.ea)
meas tran dc1 find vce1 at=14000000p
meas tran peak1 max vce1 from=14000000p to=14013200p
echo "vce_device 1 $&dc1 $&peak1"
let vce2 = v(xdut.cb) - 0
meas tran dc2 find vce2 at=14000000p
meas tran peak2 max vce2 from=14000000p to=14013200p
echo "vce_device 2 $&dc2 $&peak2"
.endc
.end
