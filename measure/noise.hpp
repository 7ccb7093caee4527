// ------------------------------------------------------------------------
// noise.hpp    phase and timing noise from .noise tables and kicks
// ------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace ilcm::measure {

// ------------------------------------------------------------------------
// Noise tables
// ------------------------------------------------------------------------

// One generator of an ngspice noise1 plot. density is in the output's unit
// per root hertz.
struct NoiseGenerator {
    std::string name;
    std::string device;     // instance path, such as xosc.xmp.msky130_fd_pr__nfet_01v8
    bool        flicker;
    std::vector<double> density;
};

struct NoiseTable {
    std::string source;
    std::vector<double> frequency;
    std::vector<NoiseGenerator> generators;
};

enum class NoiseKind { white, flicker, all };

// Reads `wrdata FILE all` of a noise1 plot, written with wr_singlescale
// and wr_vecnames. Device totals and the spectrum are dropped, so every
// generator counts once.
NoiseTable load_noise_table(const std::string& path);

// A device matches a prefix when the prefix equals its leading path
// components: xosc.xmt matches xosc.xmt.msky130... but not xosc.xmt0.
bool device_matches(const std::string& device, const std::vector<std::string>& prefixes);

// Power density (unit^2/Hz) of the matching generators, interpolated on
// log scales between table points. No prefixes match every device.
double power_density(const NoiseTable& table, double frequency, NoiseKind kind,
                     const std::vector<std::string>& prefixes = {});

// The same, by device, keyed by the first two path components.
std::map<std::string, double> power_by_device(const NoiseTable& table, double frequency,
                                              NoiseKind kind,
                                              const std::vector<std::string>& prefixes = {});

// Integral of the power density from low to high (unit^2), each table
// interval taken as a power law.
double integrated_power(const NoiseTable& table, double low, double high, NoiseKind kind,
                        const std::vector<std::string>& prefixes = {});

// ------------------------------------------------------------------------
// Impulse sensitivity
// ------------------------------------------------------------------------

// Phase gained from one charge kick across the tank. theta is the tank's
// phase at the kick, zero at the rising differential crossing.
struct KickPhase {
    double time;
    double theta;
    double dphi;
};

struct KickSettings {
    double width      = 20e-12;   // crossings this close before a kick are left out
    double settle     = 2.5e-9;   // and those this soon after it
    int    drift_order = 6;        // Chebyshev order of the slow phase drift
};

// All crossings of the free-running differential tank, rising and falling,
// are fitted at once: a period, a polynomial drift, an offset of the
// falling crossings, and one phase step after each kick.
std::vector<KickPhase> kick_phases(const std::vector<double>& rising,
                                   const std::vector<double>& falling,
                                   const std::vector<double>& kick_times,
                                   const KickSettings& settings, double& period,
                                   double& residual);

struct Fourier {
    double mean = 0.0;
    std::vector<double> cosine;
    std::vector<double> sine;
    double rms = 0.0;

    double operator()(double theta) const;
};

Fourier fit_fourier(const std::vector<double>& theta, const std::vector<double>& value,
                    int harmonics);

// ------------------------------------------------------------------------
// Core phase noise
// ------------------------------------------------------------------------

// Norton current of the held tank at one point of the cycle, as the
// density of i(outp) - i(outn).
struct TankPoint {
    double     theta;
    NoiseTable table;
};

// A slow node whose noise moves the frequency by sensitivity (Hz per unit
// of its tables). Each table is one point of the cycle.
struct SlowGroup {
    std::string name;
    double      sensitivity;
    std::vector<std::string> devices;
    std::vector<NoiseTable> tables;
};

struct PhaseNoisePoint {
    double offset;
    double white;      // single-sideband, from white generators (1/Hz)
    double flicker;    // from flicker generators
};

struct PhaseNoiseResult {
    std::vector<PhaseNoisePoint> points;
    double corner;     // offset where the flicker part equals the white part
    // each source's share of the white and the flicker part at the first offset
    std::map<std::string, double> white_sources;
    std::map<std::string, double> flicker_sources;
};

// isf is in radians per coulomb of differential charge. The white part of
// the tank goes as <h^2 S>, its flicker part as <h sqrt(S)>^2 for devices
// in no slow group, and each group as K^2 S / f^2.
PhaseNoiseResult core_phase_noise(const Fourier& isf, const std::vector<TankPoint>& tank,
                                  const std::vector<SlowGroup>& groups, double carrier,
                                  const std::vector<double>& offsets);

// ------------------------------------------------------------------------
// Edge timing noise
// ------------------------------------------------------------------------

enum class EdgeRole { common, rise, fall };

// A node switching on the pulse's path, held at its crossing. The stage's
// own white current noise integrates on the node while it slews from the
// rail to mid-supply: sigma^2 = S vdd / (4 slew current^2).
struct EdgeStage {
    std::string name;
    EdgeRole    role;
    double      slew;       // V/s
    double      current;    // A through the node at the crossing
    double      frequency;  // where the white density is read
    std::vector<std::string> devices;
    NoiseTable  table;
};

// A bias node whose noise moves the pulse centre by sensitivity (s/V),
// integrated from low to high.
struct EdgeBias {
    std::string name;
    double      sensitivity;
    double      low;
    double      high;
    std::vector<std::string> devices;
    NoiseTable  table;
};

struct EdgeNoiseResult {
    double centre;                          // rms timing of the pulse centre (s)
    std::map<std::string, double> stages;   // each stage's own rms (s)
    std::map<std::string, double> shares;   // each stage's share of centre^2
};

// The pulse centre is the mean of its rising and falling edge, so common
// stages count whole and each edge's own stages a quarter in power.
EdgeNoiseResult edge_noise(const std::vector<EdgeStage>& stages,
                           const std::vector<EdgeBias>& biases, double vdd);

}  // namespace ilcm::measure
