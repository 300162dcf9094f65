"""Cell template, nm"""

# sites
SITE = "unithd"
SITE_W = 460
ROW_H = 2720
DBL_SITE = "uvera_dbl"
DBL_H = 5440

# rails
RAIL_M1_HALF = 240        # met1 rails 0.48 wide, centred on y = 0 and y = H
RAIL_LI_HALF = 85         # li1 rails 0.17 wide under them
MCON_PITCH = 460          # rail mcons every 0.46, at x = 0.145 + k*0.46
MCON_X0 = 145
MCON = 170

# well and implants
NWELL_EXT = 190           # nwell -0.19 .. W + 0.19
NWELL_Y0 = 1305
NWELL_Y1 = 2910
NSDM_Y = (-190, 1015)
PSDM_Y = (1355, 2910)
HVTP_Y = (1250, 2720)

# li1 pin tracks
TRACK_X0, TRACK_XP = 230, 460
TRACK_Y0, TRACK_YP = 170, 340

# devices
NFET_W_MIN = 360
PFET_W_MIN = 420
L_GATE = 150


def track_x(k):
    return TRACK_X0 + k * TRACK_XP


def track_y(k):
    return TRACK_Y0 + k * TRACK_YP
