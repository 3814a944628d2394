DRAWING = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
TEXT_DATATYPE = 25
PIN_DATATYPE = 2
DBU = 0.001


def layer(layout, name):
    number, datatype = DRAWING[name]
    return layout.layer(number, datatype)


def text_layer(layout, name):
    return layout.layer(DRAWING[name][0], TEXT_DATATYPE)


def pin_layer(layout, name):
    return layout.layer(DRAWING[name][0], PIN_DATATYPE)
