#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include <unistd.h>

#include "check/mapping.hpp"
#include "common/text.hpp"

namespace fs = std::filesystem;

namespace {

fs::path cases() { return fs::path(ROVIT_CASES_DIR); }

// ABC refuses a library with fewer than three cell classes, so the case library holds a
// buffer beside the inverter and the NAND.
fs::path tinyLibrary() { return cases() / "liberty" / "tiny_inv_nand2_buf.lib"; }

class Mapping : public ::testing::Test {
 protected:
  void SetUp() override {
    folder_ = fs::temp_directory_path() / ("rovit_mapping_" + std::to_string(::getpid()) + "_" +
                                           ::testing::UnitTest::GetInstance()->current_test_info()->name());
    fs::create_directories(folder_);
  }
  void TearDown() override { fs::remove_all(folder_); }

  fs::path folder_;
};

}  // namespace

// MAPPING
TEST_F(Mapping, SmallDesignMapsOntoTinyLibrary) {
  auto result = rovit::mapOntoLibrary(cases() / "map_small.v", tinyLibrary(), folder_ / "logs");
  EXPECT_TRUE(result.pass) << result.message;
  auto log = rovit::readFile(folder_ / "logs" / "tiny_inv_nand2_buf.yosys.log");
  EXPECT_NE(log.find("tiny_nand2"), std::string::npos) << log;
  EXPECT_NE(log.find("tiny_inv"), std::string::npos);
}

TEST_F(Mapping, LibraryWithoutBufferMaps) {
  // ABC's default &nf mapper crashes on a library without a buffer
  auto library = cases() / "liberty" / "tiny_inv_nand2_nand3.lib";
  auto result = rovit::mapOntoLibrary(cases() / "map_small.v", library, folder_ / "logs");
  EXPECT_TRUE(result.pass) << result.message;
  auto log = rovit::readFile(folder_ / "logs" / "tiny_inv_nand2_nand3.yosys.log");
  EXPECT_NE(log.find("tiny_nand3"), std::string::npos);
}

TEST_F(Mapping, MissingLibraryFails) {
  auto result = rovit::mapOntoLibrary(cases() / "map_small.v", folder_ / "absent.lib", folder_ / "logs");
  EXPECT_FALSE(result.pass);
  EXPECT_NE(result.message.find("absent.lib"), std::string::npos) << result.message;

  auto noDesign = rovit::mapOntoLibrary(folder_ / "absent.v", tinyLibrary(), folder_ / "logs");
  EXPECT_FALSE(noDesign.pass);
}

TEST_F(Mapping, GarbledLibraryFails) {
  auto text = rovit::readFile(tinyLibrary());
  auto garbled = folder_ / "garbled.lib";
  rovit::writeFileAtomic(garbled, text.substr(0, text.find("cell (tiny_nand2)")) + "  cell (tiny_nand2 {\n");
  auto result = rovit::mapOntoLibrary(cases() / "map_small.v", garbled, folder_ / "logs");
  EXPECT_FALSE(result.pass) << result.message;

  auto empty = folder_ / "empty.lib";
  rovit::writeFileAtomic(empty, "");
  EXPECT_FALSE(rovit::mapOntoLibrary(cases() / "map_small.v", empty, folder_ / "logs").pass);
}

TEST_F(Mapping, FlipFlopStaysUnmapped) {
  auto result = rovit::mapOntoLibrary(cases() / "map_with_flop.v", tinyLibrary(), folder_ / "logs");
  EXPECT_FALSE(result.pass) << result.message;
  auto log = rovit::readFile(folder_ / "logs" / "tiny_inv_nand2_buf.yosys.log");
  EXPECT_NE(log.find("selection is not empty: t:$*"), std::string::npos) << log;
}
