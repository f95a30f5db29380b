"""Technology handle"""

from c4m.pdk.ihpsg13g2 import tech as pdk_tech, gds_layers as pdk_gds_layers

prims = pdk_tech.primitives

GRID = pdk_tech.grid
DBU = 0.001

# GDS layers of the kit, from the PDKMaster technology
LAYERS = {name: pdk_gds_layers[name] for name in (
    "Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
    "pSD", "NWell", "ThickGateOx",
)}
for metal in ("Metal1", "Metal2", "Metal3"):
    number = pdk_gds_layers[metal][0]
    LAYERS[f"{metal}.pin"] = (number, 2)
    LAYERS[f"{metal}.text"] = (number, 25)

# the kit's cells draw their outline on prBoundary datatype 4
LAYERS["prBoundary"] = (pdk_gds_layers["prBoundary"][0], 4)

# rules read from the PDKMaster technology
ACT_SPACE = prims["Activ"].min_space
ACT_WIDTH = prims["Activ"].min_width
CONT = prims["Cont"].width
CONT_SPACE = prims["Cont"].min_space
CONT_IN_ACT = prims["Cont"].min_bottom_enclosure[0].max()
CONT_IN_POLY = prims["Cont"].min_bottom_enclosure[1].max()
CONT_GATE = prims["sg13g2_lv_nmos"].computed.min_contactgate_space
CONT_POLY_ACT = 0.14
POLY_SPACE = prims["GatPoly"].min_space
POLY_EXT = prims["sg13g2_lv_nmos"].computed.min_polyactive_extension
POLY_ACT = 0.07
M1_WIDTH = prims["Metal1"].min_width
M1_SPACE = prims["Metal1"].min_space
M1_SPACE_WIDE = prims["Metal1"].space_table[0][1]
M1_END = prims["Cont"].min_top_enclosure[0].max()
VIA1 = prims["Via1"].width
VIA1_SPACE = prims["Via1"].min_space
VIA1_IN_M1 = prims["Via1"].min_bottom_enclosure[0].max()
VIA1_IN_M2 = prims["Via1"].min_top_enclosure[0].max()
M2_WIDTH = prims["Metal2"].min_width
M2_SPACE = prims["Metal2"].min_space
VIA2 = prims["Via2"].width
VIA2_IN_M2 = prims["Via2"].min_bottom_enclosure[0].max()
VIA2_IN_M3 = prims["Via2"].min_top_enclosure[0].max()
NW_SPACE_OTHER_NET = 1.80
PSD_OVER_ACT = prims["Activ"].min_implant_enclosure[0].max()
TGO_OVER_ACT = prims["Activ"].min_oxide_enclosure[0].max()
TGO_OVER_GATE = prims["sg13g2_hv_nmos"].gate.min_gateoxide_enclosure.max()
TGO_WIDTH = prims["ThickGateOx"].min_width
NW_OVER_PACT = {"lv": 0.31, "hv": 0.62}
NW_TO_NACT = {"lv": 0.31, "hv": 0.62}
GATE_SPACE = {"lv": prims["sg13g2_lv_nmos"].computed.min_gate_space,
              "hv": prims["sg13g2_hv_nmos"].computed.min_gate_space}
MIN_L = {("lv", "n"): 0.13, ("lv", "p"): 0.13, ("hv", "n"): 0.45, ("hv", "p"): 0.40}
MODEL = {("lv", "n"): "sg13g2_lv_nmos", ("lv", "p"): "sg13g2_lv_pmos",
         ("hv", "n"): "sg13g2_hv_nmos", ("hv", "p"): "sg13g2_hv_pmos"}
