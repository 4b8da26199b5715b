* caparray: 2 x 8 unit MIM array of the MDAC

* Cu = 9 x 9 um cap_cmim, 123 fF: kT/C and matching (0.11 % sigma) set the size
* PLUS (top plate) on the summing node: the plate farther from the substrate
* each unit on its own line, so each draws its own mismatch
.subckt caparray topp topn botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8
+ botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 vss

* side p units
xcp1 topp botp1 cap_cmim w=9u l=9u
xcp2 topp botp2 cap_cmim w=9u l=9u
xcp3 topp botp3 cap_cmim w=9u l=9u
xcp4 topp botp4 cap_cmim w=9u l=9u
xcp5 topp botp5 cap_cmim w=9u l=9u
xcp6 topp botp6 cap_cmim w=9u l=9u
xcp7 topp botp7 cap_cmim w=9u l=9u
xcp8 topp botp8 cap_cmim w=9u l=9u

* side n units
xcn1 topn botn1 cap_cmim w=9u l=9u
xcn2 topn botn2 cap_cmim w=9u l=9u
xcn3 topn botn3 cap_cmim w=9u l=9u
xcn4 topn botn4 cap_cmim w=9u l=9u
xcn5 topn botn5 cap_cmim w=9u l=9u
xcn6 topn botn6 cap_cmim w=9u l=9u
xcn7 topn botn7 cap_cmim w=9u l=9u
xcn8 topn botn8 cap_cmim w=9u l=9u

* dummy ring: 20 dummies around the 4 x 4 core, both plates on vss
* they load nothing; listed so the array's area and substrate tie are the drawn ones
xcd1 vss vss cap_cmim w=9u l=9u
xcd2 vss vss cap_cmim w=9u l=9u
xcd3 vss vss cap_cmim w=9u l=9u
xcd4 vss vss cap_cmim w=9u l=9u
xcd5 vss vss cap_cmim w=9u l=9u
xcd6 vss vss cap_cmim w=9u l=9u
xcd7 vss vss cap_cmim w=9u l=9u
xcd8 vss vss cap_cmim w=9u l=9u
xcd9 vss vss cap_cmim w=9u l=9u
xcd10 vss vss cap_cmim w=9u l=9u
xcd11 vss vss cap_cmim w=9u l=9u
xcd12 vss vss cap_cmim w=9u l=9u
xcd13 vss vss cap_cmim w=9u l=9u
xcd14 vss vss cap_cmim w=9u l=9u
xcd15 vss vss cap_cmim w=9u l=9u
xcd16 vss vss cap_cmim w=9u l=9u
xcd17 vss vss cap_cmim w=9u l=9u
xcd18 vss vss cap_cmim w=9u l=9u
xcd19 vss vss cap_cmim w=9u l=9u
xcd20 vss vss cap_cmim w=9u l=9u

.ends caparray
