#pragma once

#include <string>
#include <vector>

namespace rovit {

// A curve is the chain delay of one launch edge of one cell at one corner and supply against temperature.
// Delays in ps, temperatures in C, the resolution as a fraction (0.001 is 0.1%).

enum class InversionKind {
  None,        // minimum at the first temperature, or an interior minimum within the resolution of the first delay
  Interior,    // minimum inside the range, the first-temperature delay above it by more than the resolution
  WholeRange,  // minimum at the last temperature: the delay falls over the whole range
};

struct InversionPoint {
  InversionKind kind;
  double temp;      // temperature of the minimum, from the spline
  double delay;     // spline value there
  double spanLow;   // connected span of temperatures around the minimum where the spline's delay
  double spanHigh;  // is <= delay * (1 + resolution); its ends to within 0.001 C, on the inside
};

// The least grid point by argmin (the first on equal values), then the spline's minimum over the one or two
// intervals beside it. Error: resolution not positive or not finite, a delay not positive, every NaturalSpline
// error (sizes differ, fewer than 3 points, temperatures not strictly ascending, a value not finite).
InversionPoint findInversionPoint(const std::vector<double>& temps, const std::vector<double>& delays,
                                  double resolution);

enum class WorseEnd { Cold, Hot, Tie };

struct EndComparison {
  WorseEnd worse;
  double cold;
  double hot;
  double differencePct;  // (cold - hot) / hot * 100
};

// argmax of {cold, hot} picks the worse end; Tie where |cold - hot| / hot < resolution.
// Error: a delay not positive or not finite, the resolution not positive or not finite.
EndComparison compareEnds(double cold, double hot, double resolution);

// "none", "interior", "whole_range".
std::string inversionKindName(InversionKind kind);
// The worse end's temperature, such as "-40 C" or "125 C", or "tie".
std::string worseEndName(const EndComparison& comparison, double coldTemp, double hotTemp);

}  // namespace rovit
