#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/liberty_header.hpp"
#include "liberty/arcs.hpp"
#include "study/study.hpp"

namespace rovit {

// The reference driver of both in-place decks, after two shaping copies of itself
constexpr const char* kReferenceDriver = "sg13g2_inv_1";

// What every in-place deck of one corner point shares. These decks are written apart from
// the characterisation's own decks, so that a fault in those cannot hide in both.
struct PlaceContext {
  Corner corner;
  LibertyHeader header;          // thresholds of the library under test
  std::string digest;            // model digest of the kit
  std::string ngspiceVersion;
  std::string pinTemplate;       // text of decks/pin_in_place.sp
  std::string arcTemplate;       // text of decks/arc_in_place.sp
};

// The cell under test, one input pin and the side state its other inputs are tied to
struct PlaceCell {
  const StudyCell* cell = nullptr;
  std::vector<std::string> ports;   // .subckt order
  std::string pin;
  SideState state;
};

// Xdut connections: the output on out, the pin on pin, side inputs tied to vdd or 0.
// Throws Error on a port that is none of these.
std::string placeConnections(const PlaceCell& target);

// Whether the output ends high after the pin has fallen
bool outputHighAfterPinFall(const SideState& state);

struct PlaceDeck {
  std::string text;
  std::vector<std::string> expected;
};

// PIN CAPACITANCE IN PLACE
struct PinPlaceRequest {
  PlaceCell target;
  bool lumped = false;        // run b: a capacitor in place of the pin
  double capacitance = 0;     // run b, library units
  double outputLoad = 0;      // run a, library units
  double wire = 0;            // both runs, library units, beside the pin
  int attempt = 0;            // windows are doubled this many times
};

PlaceDeck buildPinPlaceDeck(const PlaceContext& context, const PinPlaceRequest& request);

// One edge at the pin, in seconds: the driver delay from its input threshold to its output
// threshold, and the pin's own time between the slew thresholds
struct DriverEdge {
  double delay = 0;
  double slew = 0;
};

struct DriverEdges {
  DriverEdge rise;            // by the edge at the pin
  DriverEdge fall;
  const DriverEdge& of(const std::string& pinEdge) const;   // "rise" or "fall"
};

// Throws Error on a missing measure, a pin or output that has not settled on its rail before
// the next edge, or a delay or slew that is not positive
DriverEdges readPinPlace(const PlaceContext& context, const PinPlaceRequest& request,
                         const std::map<std::string, double>& values);

// ARC IN PLACE
struct ArcPlaceRequest {
  PlaceCell target;
  double driverLoad = 0;      // library units, on the driver output beside the pin
  double load = 0;            // library units, on the cell output
  double slew = 0;            // library units, the pin slew aimed at, which sets step and windows
  int attempt = 0;
};

PlaceDeck buildArcPlaceDeck(const PlaceContext& context, const ArcPlaceRequest& request);

// One edge at the pin, in library units: the pin's own slew, the delay to the output and the
// output transition
struct PlaceEdge {
  double pinSlew = 0;
  double delay = 0;
  double transition = 0;
};

struct PlaceArc {
  PlaceEdge rise;             // by the edge at the pin
  PlaceEdge fall;
  const PlaceEdge& of(const std::string& pinEdge) const;   // "rise" or "fall"
};

// Throws Error on a missing measure, an unsettled pin or output, or a slew that is not positive
PlaceArc readArcPlace(const PlaceContext& context, const ArcPlaceRequest& request,
                      const std::map<std::string, double>& values);

}  // namespace rovit
