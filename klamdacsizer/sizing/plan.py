import dataclasses
import math

K_BOLTZMANN = 1.380649e-23
FEEDBACK_UNITS = 2        # Cf1, Cf2 a side
VCM_V = 1.65              # common mode of the plan at 3.3 V
VREF_PLAN_V = 2.0         # differential reference of the plan
CU_STEP_F = 1e-15         # the unit capacitor is rounded up to whole fF
SLEW_SHARE = 0.2          # share of phi2 set aside for slewing and the non-linear start
# Summing-node parasitic that the sampled noise is sized with: the 2 um input pair's gate capacitance (about 70 fF) and the
# wiring, as the noise bench sees them on the top plates. The OTA's own prediction replaces it at each corner.
CP_ESTIMATE_F = 80e-15


@dataclasses.dataclass(frozen=True)
class StagePlan:
    cu_f: float           # unit capacitor
    cs_f: float           # sampling capacitance a side, all DAC and feedback units
    cf_f: float           # feedback capacitance a side, Cf1 + Cf2
    gain: float           # interstage gain (DAC units + feedback units) / feedback units
    vref_v: float         # differential reference
    vcm_v: float
    backend_f: float      # back-end load a side
    cmfb_f: float         # switched-capacitor CMFB sense capacitor a side (one unit)
    tau_s: float          # closed-loop time constant the settling allows after slewing
    slew_s: float         # time set aside for slewing in the amplify phase
    settle_tau: float     # number of time constants to the settling error
    dac_units: int        # DAC units a side
    full_scale_v: float   # differential input full scale, peak
    quantization_uvrms: float  # quantization noise of the whole converter, input-referred
    enob_limit_bits: float  # ENOB of a full-scale sine with the noise budget and the quantization alone


def ktc_cs(sampled_uvrms, temp_c, cp_f=0.0):
    """Sampling capacitance a side for the differential input-referred sampled noise v^2 = 2 kT (Cs + Cp) / Cs^2:
    the top plates sample kT (Cs + Cp) of charge a side, and phi2 refers it to the input over Cs."""
    kT = K_BOLTZMANN * (temp_c + 273.15)
    v2 = (sampled_uvrms * 1e-6) ** 2
    return (kT + math.sqrt(kT ** 2 + 2 * kT * cp_f * v2)) / v2


def ktc_noise_uvrms(cs_f, temp_c, cp_f=0.0):
    """Differential input-referred sampled noise of Cs a side with Cp on the summing node, uV rms."""
    return math.sqrt(2 * K_BOLTZMANN * (temp_c + 273.15) * (cs_f + cp_f)) / cs_f * 1e6


def quantization_uvrms(vref_v, backend_bits, gain):
    """Input-referred quantization noise: the back end's step of 2 Vref / 2^bits over the stage gain, / sqrt(12)."""
    return 2 * vref_v / 2 ** backend_bits / gain / math.sqrt(12) * 1e6


def enob_bits(full_scale_v, noise_uvrms, quantization_uvrms):
    """ENOB of a full-scale sine (peak full_scale_v) against the noise and quantization together."""
    total = math.hypot(noise_uvrms, quantization_uvrms) * 1e-6
    snr_db = 20 * math.log10(full_scale_v / math.sqrt(2) / total)
    return (snr_db - 10 * math.log10(1.5)) / (20 * math.log10(2))


def stage_plan(spec):
    dac_units = 2 ** spec["converter.stage_bits"] - 1
    units = dac_units + FEEDBACK_UNITS
    cs_min = ktc_cs(spec["noise.sampled_uvrms"], spec["supply.temp_c"], CP_ESTIMATE_F)
    cu = math.ceil(cs_min / units / CU_STEP_F - 1e-9) * CU_STEP_F
    gain = units / FEEDBACK_UNITS
    # An input full scale of +-2^(bits - 1) / gain Vref keeps the residue inside +-Vref / 2.
    full_scale = 2 ** (spec["converter.stage_bits"] - 1) / gain * VREF_PLAN_V
    quantization = quantization_uvrms(VREF_PLAN_V, spec["converter.backend_bits"], gain)
    # The residue error at the end of phi2 against a step of Vref, the largest normal-mode step, is error_pct_fs
    # of FS = 2 Vref, so the exponential needs ln(Vref / (pct/100 * 2 Vref)) time constants.
    fraction = spec["accuracy.settling_error_pct_fs"] / 100 * 2
    settle_tau = math.log(1 / fraction)
    slew = SLEW_SHARE * spec["timing.phi2_us"] * 1e-6
    tau = (spec["timing.phi2_us"] * 1e-6 - slew) / settle_tau
    return StagePlan(cu_f=cu, cs_f=units * cu, cf_f=FEEDBACK_UNITS * cu, gain=gain,
                     vref_v=VREF_PLAN_V, vcm_v=VCM_V, backend_f=spec["load.backend_ff"] * 1e-15, cmfb_f=cu,
                     tau_s=tau, slew_s=slew, settle_tau=settle_tau, dac_units=dac_units, full_scale_v=full_scale,
                     quantization_uvrms=quantization,
                     enob_limit_bits=enob_bits(full_scale, spec["noise.budget_uvrms"], quantization))


def with_unit(plan, cu_f):
    """The plan with another unit capacitor: the array, the feedback units and the CMFB sense follow it."""
    units = plan.dac_units + FEEDBACK_UNITS
    return dataclasses.replace(plan, cu_f=cu_f, cs_f=units * cu_f, cf_f=FEEDBACK_UNITS * cu_f, cmfb_f=cu_f)


def feedback_factor(plan, cp_f):
    """beta = Cf / (Cs + Cp): every unit and the OTA input capacitance Cp sit on the summing node in phi2."""
    return plan.cf_f / (plan.cs_f + cp_f)


def load_f(plan, cp_f, cout_f):
    """Effective load a side in phi2: back end, CMFB sense, the OTA's own output, and Cf in series with the rest."""
    beta = feedback_factor(plan, cp_f)
    return plan.backend_f + plan.cmfb_f + cout_f + (1 - beta) * plan.cf_f


def gbw_hz(plan, cp_f):
    """OTA unity-gain frequency that gives the closed-loop tau: beta * 2 pi GBW = 1 / tau."""
    return 1 / (2 * math.pi * feedback_factor(plan, cp_f) * plan.tau_s)
