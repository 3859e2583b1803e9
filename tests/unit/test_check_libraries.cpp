#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <string>

#include "check/arcs_in_place.hpp"
#include "check/leakage.hpp"
#include "check/max_capacitance.hpp"
#include "check/pin_in_place.hpp"
#include "check/place_common.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "pool/pool.hpp"
#include "study/study.hpp"
#include "test_support.hpp"

namespace fs = std::filesystem;

namespace {

using Check = std::function<int(const rovit::Study&, const rovit::Kit&, const rovit::PoolOptions&,
                                const fs::path&, const fs::path&)>;

const fs::path kSource = fs::path(ROVIT_CASES_DIR) / ".." / "..";

std::string errorOf(const Check& check, const rovit::Study& study, const rovit::Kit& kit,
                    const rovit::PoolOptions& options, const fs::path& build) {
  try {
    check(study, kit, options, kSource, build);
  } catch (const rovit::Error& error) {
    return error.what();
  }
  return "";
}

void place(const fs::path& library) {
  fs::create_directories(library.parent_path());
  fs::copy_file(fs::path(ROVIT_CASES_DIR) / "liberty" / "written_nand2.lib", library,
                fs::copy_options::overwrite_existing);
}

}  // namespace

TEST(CheckLibraries, FullAndWrittenPaths) {
  EXPECT_EQ(rovit::fullLibraryPath("build", "tt_1p20V_25C"),
            fs::path("build") / "lib-full" / "tt_1p20V_25C" / "rovit_tt_1p20V_25C.lib");
  EXPECT_EQ(rovit::writtenLibraryPath("build", "tt_1p20V_25C"),
            fs::path("build") / "lib" / "tt_1p20V_25C" / "rovit_tt_1p20V_25C.lib");
}

// Each check stops on its first library before any simulation. With only build/lib in place it
// must name the missing file under build/lib-full, and the pin check, which also holds the
// written capacitance to build/lib, names that file once lib-full is there.
TEST(CheckLibraries, OwnChecksReadTheFullLibrary) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
  auto kit = rovit::Kit::open(root);
  auto study = rovit::loadStudy(fs::path(ROVIT_CASES_DIR) / "study" / "good.toml");

  auto folder = rovit::test::processFolder("rovit_check_libraries");
  auto options = rovit::test::kitPoolOptions(folder, kit, root, 1);

  auto build = folder / "build";
  for (const auto& corner : study.corners) place(rovit::writtenLibraryPath(build, corner.name));
  const std::pair<std::string, Check> checks[] = {
      {"check-pin-in-place", rovit::runPinPlaceCheck},
      {"check-arcs-in-place", rovit::runArcPlaceCheck},
      {"check-maxcap", rovit::runMaxCapCheck},
      {"check-leakage", rovit::runLeakageCheck},
  };
  for (const auto& [name, check] : checks) {
    auto message = errorOf(check, study, kit, options, build);
    EXPECT_NE(message.find("cannot read " + (build / "lib-full").string()), std::string::npos) << name << ": " << message;
  }

  fs::remove_all(build / "lib");
  for (const auto& corner : study.corners) place(rovit::fullLibraryPath(build, corner.name));
  auto message = errorOf(rovit::runPinPlaceCheck, study, kit, options, build);
  EXPECT_NE(message.find("cannot read " + rovit::writtenLibraryPath(build, study.corners.front().name).string()),
            std::string::npos)
      << message;
  fs::remove_all(folder);
}
