* Delay buffer, 2-bit current-starved, with clock drivers

.subckt dcdb inp inn dl2 dl1 dl0 outp outn park nb_dl vdd vss

* p-side bias, 10 uA a fin as on nb_dl
Npbias pb_dl nb_dl vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ 20 uA from the line, little static power
Npdiode pb_dl pb_dl vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ 2 fins at 20 uA, so p legs mirror 10 uA a fin
Cnb nb_dl vss {20f*cap_scale} $ holds the line against kick from 100 leg drains
Cpb pb_dl vdd {20f*cap_scale} $ same for the p line

* leg enables for the p halves
Ndlbn2 dlb2 dl2 vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ static
Ndlbp2 dlb2 dl2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ static
Ndlbn1 dlb1 dl1 vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ static
Ndlbp1 dlb1 dl1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ static
Ndlbn0 dlb0 dl0 vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ static
Ndlbp0 dlb0 dl0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ static

* starved inverter a, path p
Nninap ap inp snap vss nmos_lvt l=20n nfin=5 asej={5*27n*34n} adej={5*27n*34n} psej={2*(5*27n+34n)} pdej={2*(5*27n+34n)} $ its drain cap sets the step scale
Nnbaseap snap nb_dl vss vss nmos_lvt l=20n nfin=13 asej={13*27n*34n} adej={13*27n*34n} psej={2*(13*27n+34n)} pdej={2*(13*27n+34n)} $ base leg, one fin over the others to trim the rising step
Nnsw2ap snap dl2 xn2ap vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Nnleg2ap xn2ap nb_dl vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ largest, it works at the highest current
Nnsw1ap snap dl1 xn1ap vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Nnleg1ap xn1ap nb_dl vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ middle leg, sized between the other two
Nnsw0ap snap dl0 xn0ap vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Nnleg0ap xn0ap nb_dl vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ smallest, it works at the base current
Npinap ap inp spap vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ its drain cap sets the step scale
Npbaseap spap pb_dl vdd vdd pmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ base leg, one leg fin then moves the edge about 0.25 ps
Npsw2ap spap dlb2 xp2ap vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Npleg2ap xp2ap pb_dl vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ largest, it works at the highest current
Npsw1ap spap dlb1 xp1ap vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Npleg1ap xp1ap pb_dl vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ middle leg, sized between the other two
Npsw0ap spap dlb0 xp0ap vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Npleg0ap xp0ap pb_dl vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ smallest, it works at the base current

* starved inverter b, path p
Nninbp bp ap snbp vss nmos_lvt l=20n nfin=5 asej={5*27n*34n} adej={5*27n*34n} psej={2*(5*27n+34n)} pdej={2*(5*27n+34n)} $ its drain cap sets the step scale
Nnbasebp snbp nb_dl vss vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ base leg, one leg fin then moves the edge about 0.25 ps
Nnsw2bp snbp dl2 xn2bp vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Nnleg2bp xn2bp nb_dl vss vss nmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ largest, it works at the highest current
Nnsw1bp snbp dl1 xn1bp vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Nnleg1bp xn1bp nb_dl vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ middle leg, sized between the other two
Nnsw0bp snbp dl0 xn0bp vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Nnleg0bp xn0bp nb_dl vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ smallest, it works at the base current
Npinbp bp ap spbp vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ its drain cap sets the step scale
Npbasebp spbp pb_dl vdd vdd pmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ base leg, one leg fin then moves the edge about 0.25 ps
Npsw2bp spbp dlb2 xp2bp vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Npleg2bp xp2bp pb_dl vdd vdd pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ largest, it works at the highest current
Npsw1bp spbp dlb1 xp1bp vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Npleg1bp xp1bp pb_dl vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ middle leg, sized between the other two
Npsw0bp spbp dlb0 xp0bp vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Npleg0bp xp0bp pb_dl vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ smallest, it works at the base current

* clock driver, path p
Nnprep cp bp sf vss nmos_lvt l=20n nfin=5 asej={5*27n*34n} adej={5*27n*34n} psej={2*(5*27n+34n)} pdej={2*(5*27n+34n)} $ fans out 7 to the driver
Npprep cp bp vdd vdd pmos_lvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ fans out 7 to the driver
Nndrvp outp cp vss vss nmos_lvt l=20n nfin=20 asej={20*27n*34n} adej={20*27n*34n} psej={2*(20*27n+34n)} pdej={2*(20*27n+34n)} $ 9 ps fall at tt, 15 ps at ss, into a slicer, a demux and 10 fF
Npdrvp outp cp vdd vdd pmos_lvt l=20n nfin=25 asej={25*27n*34n} adej={25*27n*34n} psej={2*(25*27n+34n)} pdej={2*(25*27n+34n)} $ p is weaker, sized for rise equal to fall

* starved inverter a, path n
Nninan an inn snan vss nmos_lvt l=20n nfin=5 asej={5*27n*34n} adej={5*27n*34n} psej={2*(5*27n+34n)} pdej={2*(5*27n+34n)} $ its drain cap sets the step scale
Nnbasean snan nb_dl vss vss nmos_lvt l=20n nfin=13 asej={13*27n*34n} adej={13*27n*34n} psej={2*(13*27n+34n)} pdej={2*(13*27n+34n)} $ base leg, one fin over the others to trim the rising step
Nnsw2an snan dl2 xn2an vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Nnleg2an xn2an nb_dl vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ largest, it works at the highest current
Nnsw1an snan dl1 xn1an vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Nnleg1an xn1an nb_dl vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ middle leg, sized between the other two
Nnsw0an snan dl0 xn0an vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Nnleg0an xn0an nb_dl vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ smallest, it works at the base current
Npinan an inn span vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ its drain cap sets the step scale
Npbasean span pb_dl vdd vdd pmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ base leg, one leg fin then moves the edge about 0.25 ps
Npsw2an span dlb2 xp2an vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Npleg2an xp2an pb_dl vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ largest, it works at the highest current
Npsw1an span dlb1 xp1an vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Npleg1an xp1an pb_dl vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ middle leg, sized between the other two
Npsw0an span dlb0 xp0an vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Npleg0an xp0an pb_dl vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ smallest, it works at the base current

* starved inverter b, path n
Nninbn bn an snbn vss nmos_lvt l=20n nfin=5 asej={5*27n*34n} adej={5*27n*34n} psej={2*(5*27n+34n)} pdej={2*(5*27n+34n)} $ its drain cap sets the step scale
Nnbasebn snbn nb_dl vss vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ base leg, one leg fin then moves the edge about 0.25 ps
Nnsw2bn snbn dl2 xn2bn vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Nnleg2bn xn2bn nb_dl vss vss nmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ largest, it works at the highest current
Nnsw1bn snbn dl1 xn1bn vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Nnleg1bn xn1bn nb_dl vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ middle leg, sized between the other two
Nnsw0bn snbn dl0 xn0bn vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Nnleg0bn xn0bn nb_dl vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ smallest, it works at the base current
Npinbn bn an spbn vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ its drain cap sets the step scale
Npbasebn spbn pb_dl vdd vdd pmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ base leg, one leg fin then moves the edge about 0.25 ps
Npsw2bn spbn dlb2 xp2bn vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Npleg2bn xp2bn pb_dl vdd vdd pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ largest, it works at the highest current
Npsw1bn spbn dlb1 xp1bn vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Npleg1bn xp1bn pb_dl vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ middle leg, sized between the other two
Npsw0bn spbn dlb0 xp0bn vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ switch, small drop
Npleg0bn xp0bn pb_dl vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ smallest, it works at the base current

* clock driver, path n
Nnpren cn bn sf vss nmos_lvt l=20n nfin=5 asej={5*27n*34n} adej={5*27n*34n} psej={2*(5*27n+34n)} pdej={2*(5*27n+34n)} $ fans out 7 to the driver
Nppren cn bn vdd vdd pmos_lvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ fans out 7 to the driver
Nndrvn outn cn vss vss nmos_lvt l=20n nfin=20 asej={20*27n*34n} adej={20*27n*34n} psej={2*(20*27n+34n)} pdej={2*(20*27n+34n)} $ 9 ps fall at tt, 15 ps at ss, into a slicer, a demux and 10 fF
Npdrvn outn cn vdd vdd pmos_lvt l=20n nfin=25 asej={25*27n*34n} adej={25*27n*34n} psej={2*(25*27n+34n)} pdej={2*(25*27n+34n)} $ p is weaker, sized for rise equal to fall

* cross couple, kept weak because it fights the pre-drivers
Nnxcp cn cp sf vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ one fin, a 3-fin pair moved the duty cycle by 0.6 ps at ss
Npxcp cn cp vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ one fin, a 3-fin pair moved the duty cycle by 0.6 ps at ss
Nnxcn cp cn sf vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ one fin, a 3-fin pair moved the duty cycle by 0.6 ps at ss
Npxcn cp cn vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ one fin, a 3-fin pair moved the duty cycle by 0.6 ps at ss

* park: every starved rail at its supply, so each stage is a plain inverter and
* no node is left between off devices to opposite rails when pd turns the legs off
Nparkn parkb park vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ drives 46 fins of static gates, park release only
Nparkp parkb park vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ drives 46 fins of static gates, park release only
Nparksnap snap park vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ smallest, parallel to the legs and never fights them
Nparkspap spap parkb vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ smallest, parallel to the legs and never fights them
Nparksnbp snbp park vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ smallest, parallel to the legs and never fights them
Nparkspbp spbp parkb vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ smallest, parallel to the legs and never fights them
Nparksnan snan park vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ smallest, parallel to the legs and never fights them
Nparkspan span parkb vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ smallest, parallel to the legs and never fights them
Nparksnbn snbn park vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ smallest, parallel to the legs and never fights them
Nparkspbn spbn parkb vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ smallest, parallel to the legs and never fights them

* park: pre-drivers cut from vss and pulled high, so both outputs sit at vss
Nfoot sf parkb vss vss nmos_lvt l=20n nfin=40 asej={40*27n*34n} adej={40*27n*34n} psej={2*(40*27n+34n)} pdej={2*(40*27n+34n)} $ shared, as the pre-drivers pull down half a period apart; 0.9 ps on the rising edge at tt
Nparkcp cp parkb vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ pulls against nothing once the footer is off
Nparkcn cn parkb vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ pulls against nothing once the footer is off

* wire loads
Cw_pb_dl pb_dl vss {0.15f*cap_scale*wire_scale}
Cw_dlb2 dlb2 vss {0.15f*cap_scale*wire_scale}
Cw_dlb1 dlb1 vss {0.15f*cap_scale*wire_scale}
Cw_dlb0 dlb0 vss {0.15f*cap_scale*wire_scale}
Cw_xn2ap xn2ap vss {0.15f*cap_scale*wire_scale}
Cw_xn1ap xn1ap vss {0.15f*cap_scale*wire_scale}
Cw_xn0ap xn0ap vss {0.15f*cap_scale*wire_scale}
Cw_snap snap vss {0.15f*cap_scale*wire_scale}
Cw_xp2ap xp2ap vss {0.15f*cap_scale*wire_scale}
Cw_xp1ap xp1ap vss {0.15f*cap_scale*wire_scale}
Cw_xp0ap xp0ap vss {0.15f*cap_scale*wire_scale}
Cw_spap spap vss {0.15f*cap_scale*wire_scale}
Cw_ap ap vss {0.15f*cap_scale*wire_scale}
Cw_xn2bp xn2bp vss {0.15f*cap_scale*wire_scale}
Cw_xn1bp xn1bp vss {0.15f*cap_scale*wire_scale}
Cw_xn0bp xn0bp vss {0.15f*cap_scale*wire_scale}
Cw_snbp snbp vss {0.15f*cap_scale*wire_scale}
Cw_xp2bp xp2bp vss {0.15f*cap_scale*wire_scale}
Cw_xp1bp xp1bp vss {0.15f*cap_scale*wire_scale}
Cw_xp0bp xp0bp vss {0.15f*cap_scale*wire_scale}
Cw_spbp spbp vss {0.15f*cap_scale*wire_scale}
Cw_bp bp vss {0.15f*cap_scale*wire_scale}
Cw_cp cp vss {0.15f*cap_scale*wire_scale}
Cw_xn2an xn2an vss {0.15f*cap_scale*wire_scale}
Cw_xn1an xn1an vss {0.15f*cap_scale*wire_scale}
Cw_xn0an xn0an vss {0.15f*cap_scale*wire_scale}
Cw_snan snan vss {0.15f*cap_scale*wire_scale}
Cw_xp2an xp2an vss {0.15f*cap_scale*wire_scale}
Cw_xp1an xp1an vss {0.15f*cap_scale*wire_scale}
Cw_xp0an xp0an vss {0.15f*cap_scale*wire_scale}
Cw_span span vss {0.15f*cap_scale*wire_scale}
Cw_an an vss {0.15f*cap_scale*wire_scale}
Cw_xn2bn xn2bn vss {0.15f*cap_scale*wire_scale}
Cw_xn1bn xn1bn vss {0.15f*cap_scale*wire_scale}
Cw_xn0bn xn0bn vss {0.15f*cap_scale*wire_scale}
Cw_snbn snbn vss {0.15f*cap_scale*wire_scale}
Cw_xp2bn xp2bn vss {0.15f*cap_scale*wire_scale}
Cw_xp1bn xp1bn vss {0.15f*cap_scale*wire_scale}
Cw_xp0bn xp0bn vss {0.15f*cap_scale*wire_scale}
Cw_spbn spbn vss {0.15f*cap_scale*wire_scale}
Cw_bn bn vss {0.15f*cap_scale*wire_scale}
Cw_cn cn vss {0.15f*cap_scale*wire_scale}
Cw_parkb parkb vss {0.15f*cap_scale*wire_scale}
Cw_sf sf vss {0.15f*cap_scale*wire_scale}
.ends dcdb
