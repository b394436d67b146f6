pub mod array;
pub mod device;
pub mod geom;
pub mod io;
pub mod netlist;
pub mod prim;
pub mod tech;
pub mod tile;
