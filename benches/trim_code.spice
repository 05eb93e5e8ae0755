* trim_code: drives the filter's trim6..trim0 with a 7-bit code at CMOS levels from
* vdd (bench fixture). Without code= it gives the default code 59, the untuned
* filter, whose node capacitances are 0.70 + 59 x 0.65/127 = 1.002 of their design.
.subckt trim_code trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss code=59
e6 trim6 vss vdd vss {floor(code / 64) - 2 * floor(code / 128)}
e5 trim5 vss vdd vss {floor(code / 32) - 2 * floor(code / 64)}
e4 trim4 vss vdd vss {floor(code / 16) - 2 * floor(code / 32)}
e3 trim3 vss vdd vss {floor(code / 8) - 2 * floor(code / 16)}
e2 trim2 vss vdd vss {floor(code / 4) - 2 * floor(code / 8)}
e1 trim1 vss vdd vss {floor(code / 2) - 2 * floor(code / 4)}
e0 trim0 vss vdd vss {code - 2 * floor(code / 2)}
.ends trim_code
