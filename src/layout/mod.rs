//! Layout: integer geometry, the primitives, floorplans and the router.

pub mod bank;
pub mod block;
pub mod column;
pub mod floorplan;
pub mod geometry;
pub mod mim;
pub mod primitives;
pub mod resistor;
pub mod router;
pub mod row;
pub mod switch;
