// ============================================================
// DriverDeck.h  Active driver sizing and recording decks
// ============================================================
#pragma once

#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "config/Config.h"
#include "spice/Runner.h"
#include "waveform/Driver.h"

namespace cupring {

struct DriverSetup {
  const Config* config = nullptr;
  const OperatingCondition* condition = nullptr;
  const Cell* cell = nullptr;
  const Arc* arc = nullptr;              // the driver feeds the arc's input pin
  const KitHeader* header = nullptr;     // the cell's kit header: slew derate
  double driver_volts = 0.0;             // nominal supply of the driver's library at the condition
  std::string template_path;             // decks/driver.sp
};

// One edge of the sized driver at one slew
struct DriverEdge {
  double cap = 0.0;     // farads on the driver's output
  double slew = 0.0;    // measured on the pin, seconds, derated
  double settle = 0.0;  // from the start of the driver's input ramp to 99 % of the pin's swing
  double begin = 0.0;   // 1 % and 99 % crossings in the sizing transient, seconds
  double end = 0.0;
  double target = 0.0;  // slew that sized the transient's window
  EdgeShape recording;  // active_waveform: seconds from its first sample, fractions of the swing
};

struct DriverSlew {
  double slew = 0.0;
  DriverEdge rise;
  DriverEdge fall;
};

// One sizing trial: a capacitor on one edge, in the window of a slew
struct DriverTrial {
  double cap = 0.0;
  double target = 0.0;
  bool rising = true;
};

// Timing of one driver transient: the driver's input ramps, the start of
// the edge, the span after it and the step
struct DriverWindow {
  double start = 0.0;
  double rise_ramp = 0.0;
  double fall_ramp = 0.0;
  double half = 0.0;
  double step = 0.0;
};

// The driver of an arc's input at one operating condition. The floor is
// the slew of each edge with no capacitor; every slew is sized on both
// edges within kSizingShare, and under active_waveform each sized edge is
// recorded and checked within kReplayShare.
class DriverPlan {
public:
  explicit DriverPlan(DriverSetup setup);

  // Runs the decks for the slews not yet covered, from the run cache where
  // it holds them. A slew below the floor or a pin the driver cannot swing
  // throws InputError at the pin type; a run that fails, a sizing that does
  // not meet its share within kSizingRounds decks or a recording off its
  // slew throws RunError.
  void cover(const std::vector<double>& slews, Runner& runner, std::ostream& log);

  // Runs the first deck alone: the floor of each edge and the probe.
  void measure_floor(Runner& runner, std::ostream& log);

  const DriverSlew& at(double slew) const;
  const std::map<double, DriverSlew>& slews() const { return slews_; }
  const DriverSetup& setup() const { return setup_; }
  const DriverCell& driver() const { return *driver_; }
  const PinType& pin_type() const { return type_; }
  double floor_rise() const { return floor_rise_; }
  double floor_fall() const { return floor_fall_; }
  bool records() const { return type_.driver_mode == "active_waveform"; }

  // Window of a transient aimed at `target` seconds of slew: the longer
  // input ramp, 0.5 ns and six times the target after the edge starts
  DriverWindow window(double target) const;

  // Pulse into the driver whose first edge rises or falls at `start` with
  // the input ramp of that edge, holds `hold` seconds from its start, and
  // repeats every `period`: V1 V2 TD TR TF PW PER.
  std::vector<double> input_pulse(bool rising, double target, double start, double hold, double period) const;

  // Driver lines of a deck: its sources, the instance on `in`, `out`,
  // `high` and `low` nodes.
  std::string instance_nodes(const std::string& in, const std::string& out, const std::string& high,
                             const std::string& low) const;

private:
  RunRequest deck(const std::string& label, const std::vector<DriverTrial>& trials, bool recording,
                  double sample_from, double sample_to) const;
  void size(const std::vector<double>& slews, Runner& runner, std::ostream& log);
  void run_trials(const std::string& label, const std::vector<DriverTrial>& trials, Runner& runner);
  std::string what() const;
  void record(const std::vector<double>& slews, Runner& runner, std::ostream& log);

  // Sampled span of a recording: a quarter of the edge's 1 % to 99 % time
  // before it, but not before the driver's input ramp starts, and half of
  // it after.
  std::pair<double, double> recording_span(const DriverEdge& edge) const;

  DriverSetup setup_;
  PinType type_;
  const DriverCell* driver_ = nullptr;
  double low_ = 0.0;
  double high_ = 0.0;
  double load_ = 0.0;  // first load of the arc's output
  double floor_rise_ = 0.0;
  double floor_fall_ = 0.0;
  std::map<double, DriverEdge> rise_edges_;  // every trial, by its capacitor
  std::map<double, DriverEdge> fall_edges_;
  std::map<double, DriverSlew> slews_;
};

// Samples of a recorded edge
constexpr int kRecordingSamples = 200;

}  // namespace cupring
